* ztc_ref: ZTC reference core, resistor pair and op-amp
.subckt ztc_ref VDD VSS IOUT ICAS SU PD T0 T1 T2 T3 T4 T5 T6
xcore VDD VSS PG Z R IOUT IAMP ICAS SU PD ztc_core
xres R VSS VSS T0 T1 T2 T3 T4 T5 T6 ztc_res
xamp VDD VSS Z R PG IAMP PD SU ztc_opamp

* WIRE ESTIMATES
* metal2 at 0.1 fF/um over the floorplan of layout/ztc_ref.tcl, port to port: PG 63 um,
* Z 4 um, R 141 um (to INN and to ztc_res), IAMP 78 um, PD 8 um, SU 68 um (to ztc_opamp)
Cw_pg PG VSS 6f
Cw_z Z VSS 1f
Cw_r R VSS 14f
Cw_iamp IAMP VSS 8f
Cw_pd PD VSS 1f
Cw_su SU VSS 7f
.ends
