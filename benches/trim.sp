* trim: reference core and bank from their cells, trim code on sources, outputs held at 0.9 V
.include ${header}
.include ${netlist}
.include ${root}/build/logic/ztc_trim.spice
.param supply_level={vdd}
Vdd VDD 0 {supply_level}

* REFERENCE CORE
xcore VDD 0 PG Z R IOUT IAMP ICAS SU 0 ztc_core
Vres R RT 0
xres RT 0 0 T0 T1 T2 T3 T4 T5 T6 ztc_res
xamp VDD 0 Z R PG IAMP 0 SU ztc_opamp

* TRIM CODE
* each bit at the full supply or at ground, as the register on VDD drives it; the guard of
* 1e-3 keeps whole codes clear of the steps of floor()
Vcode CODE 0 ${code}
Bt0 T0 0 V = v(VDD) * (floor(v(CODE) / 1 + 1e-3) - 2 * floor(v(CODE) / 2 + 1e-3))
Bt1 T1 0 V = v(VDD) * (floor(v(CODE) / 2 + 1e-3) - 2 * floor(v(CODE) / 4 + 1e-3))
Bt2 T2 0 V = v(VDD) * (floor(v(CODE) / 4 + 1e-3) - 2 * floor(v(CODE) / 8 + 1e-3))
Bt3 T3 0 V = v(VDD) * (floor(v(CODE) / 8 + 1e-3) - 2 * floor(v(CODE) / 16 + 1e-3))
Bt4 T4 0 V = v(VDD) * (floor(v(CODE) / 16 + 1e-3) - 2 * floor(v(CODE) / 32 + 1e-3))
Bt5 T5 0 V = v(VDD) * (floor(v(CODE) / 32 + 1e-3) - 2 * floor(v(CODE) / 64 + 1e-3))
Bt6 T6 0 V = v(VDD) * (floor(v(CODE) / 64 + 1e-3) - 2 * floor(v(CODE) / 128 + 1e-3))

* TRIM REGISTER
* Held in reset with its outputs open, because Vcode sets the switches here. It stays in the
* deck because ngspice takes another DC path with event-driven instances in the circuit, the
* one that every bench of the whole IP takes: without it, most sweep points here fell back to
* gmin stepping and a sweep took about six times as long.
xtrim VDD 0 0 0 0 0 SDO Q0 Q1 Q2 Q3 Q4 Q5 Q6 ztc_trim

* BANK
xbias VDD 0 IOUT ICAS SU NB NC 0 ztc_bias
xsink0 VDD 0 NB NC RANGE0 OUT0 0 ztc_sink
xsink1 VDD 0 NB NC RANGE1 OUT1 0 ztc_sink
xsink2 VDD 0 NB NC RANGE2 OUT2 0 ztc_sink
xsink3 VDD 0 NB NC RANGE3 OUT3 0 ztc_sink
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0

* RANGE PINS
* as benches/ranges.spice: range_level is 1 for the 10 uA range and 0 for the 1 uA range
.param range_level=1
Erg0 RD0 0 VDD 0 {range_level}
Erg1 RD1 0 VDD 0 {range_level}
Erg2 RD2 0 VDD 0 {range_level}
Erg3 RD3 0 VDD 0 {range_level}
Rrg0 RD0 RANGE0 1k
Rrg1 RD1 RANGE1 1k
Rrg2 RD2 RANGE2 1k
Rrg3 RD3 RANGE3 1k

* WIRE ESTIMATES
* as in ztc_ref and ztcbias
Cw_pg PG 0 6f
Cw_z Z 0 1f
Cw_r R 0 14f
Cw_iamp IAMP 0 8f
Cw_iout IOUT 0 10f
Cw_icas ICAS 0 10f
Cw_nb NB 0 30f
Cw_nc NC 0 30f
Cw_su SU 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${analyses}
.endc
.end
