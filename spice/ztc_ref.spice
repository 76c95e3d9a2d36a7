* ztc_ref: ZTC reference core, resistor pair and op-amp
.subckt ztc_ref VDD VSS IOUT ICAS
xcore VDD VSS PG Z R IOUT IAMP ICAS ztc_core
xres R VSS VSS ztc_res
xamp VDD VSS R Z PG IAMP ztc_opamp

* WIRE ESTIMATES
Cw_pg PG VSS 20f
Cw_z Z VSS 10f
Cw_r R VSS 10f
Cw_iamp IAMP VSS 5f
.ends
