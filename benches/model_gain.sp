* model_gain: core legs to every sink output, Z and R held at the loop's V_GS
.include ${header}
.include ${netlist}
.include $$ROOT/benches/ranges.spice

Vdd VDD 0 {vdd}
Vpg PG 0 {vdd}
Vz Z 0 1.1
Vr R 0 1.1
Vamp IAMP 0 0
xcore VDD 0 PG Z R IOUT IAMP ICAS SU 0 ztc_core
xbias VDD 0 IOUT ICAS SU NB NC 0 ztc_bias
xsink0 VDD 0 NB NC RANGE0 OUT0 0 ztc_sink
xsink1 VDD 0 NB NC RANGE1 OUT1 0 ztc_sink
xsink2 VDD 0 NB NC RANGE2 OUT2 0 ztc_sink
xsink3 VDD 0 NB NC RANGE3 OUT3 0 ztc_sink

* outputs held at 0.9 V, as in the other benches
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vr) i(vam0) i(vam1) i(vam2) i(vam3)
${gain_sweeps}
.endc
.end
