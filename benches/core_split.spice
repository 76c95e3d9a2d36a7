* reference core built from its cells with PG split at the op-amp output
* Vinj and Iinj inject there; every PG load (mirror and its master, start-up, wire) sits on PGB
.csparam supply={vdd}
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
xcore VDD 0 PGB Z R IOUT IAMP ICAS SU 0 ztc_core
xres R 0 0 VDD VDD VDD 0 0 0 VDD ztc_res
xamp VDD 0 Z R PGA IAMP 0 SU ztc_opamp
Vinj PGB PGA dc 0 ac 0
Iinj 0 PGB dc 0 ac 0

* WIRE ESTIMATES
* as in ztc_ref
Cw_pg PGB 0 6f
Cw_z Z 0 1f
Cw_r R 0 14f
Cw_iamp IAMP 0 8f
