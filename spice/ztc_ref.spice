* ztc_ref: ZTC reference core, resistor pair and op-amp
.subckt ztc_ref VDD VSS IOUT ICAS SU T0 T1 T2 T3 T4 T5 T6
xcore VDD VSS PG Z R IOUT IAMP ICAS SU ztc_core
xres R VSS VSS T0 T1 T2 T3 T4 T5 T6 ztc_res
xamp VDD VSS Z R PG IAMP ztc_opamp

* WIRE ESTIMATES
* metal2 at 0.1 fF/um over the floorplan of layout/ztc_ref.tcl, port to port: PG 63 um,
* Z 4 um, R 141 um (to INN and to ztc_res), IAMP 78 um
Cw_pg PG VSS 6f
Cw_z Z VSS 1f
Cw_r R VSS 14f
Cw_iamp IAMP VSS 8f
.ends
