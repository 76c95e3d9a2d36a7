* reference core built from its cells with PG split at the op-amp output
* Vinj and Iinj inject there; every PG load (mirror, start-up, wire) sits on PGB
.csparam supply={vdd}
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
xcore VDD 0 PGB Z R IOUT IAMP ICAS ztc_core
xres R 0 0 ztc_res
xamp VDD 0 R Z PGA IAMP ztc_opamp
Vinj PGB PGA dc 0 ac 0
Iinj 0 PGB dc 0 ac 0

* WIRE ESTIMATES
* the same as in ztc_ref
Cw_pg PGB 0 20f
Cw_z Z 0 10f
Cw_r R 0 10f
Cw_iamp IAMP 0 5f

* OUTPUT BANK AS LOAD
xbias VDD 0 IOUT ICAS NB NC ztc_bias
xsink0 VDD 0 NB NC RANGE0 OUT0 ztc_sink
xsink1 VDD 0 NB NC RANGE1 OUT1 ztc_sink
xsink2 VDD 0 NB NC RANGE2 OUT2 ztc_sink
xsink3 VDD 0 NB NC RANGE3 OUT3 ztc_sink
Cw_iout IOUT 0 10f
Cw_icas ICAS 0 10f
Cw_nb NB 0 30f
Cw_nc NC 0 30f
Rrg0 VDD RANGE0 1k
Rrg1 VDD RANGE1 1k
Rrg2 VDD RANGE2 1k
Rrg3 VDD RANGE3 1k
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0
