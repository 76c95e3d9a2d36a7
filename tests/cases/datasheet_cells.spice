* The cells of bench drift
* ztc_core, extracted by Magic
.subckt ztc_core VDD VSS PG Z R IOUT IAMP ICAS
X1 VSS Z Z VSS sky130_fd_pr__nfet_01v8 ad=1.2035 pd=8.88 as=1.2035 ps=8.88 w=4.15 l=12
.ends
* ztc_res, extracted by Magic
.subckt ztc_res TOP BOT VSS
X0 TOP BOT VSS sky130_fd_pr__res_high_po_0p69 l=18.3
.ends
* ztc_opamp, extracted by Magic
.subckt ztc_opamp VDD VSS INP INN OUT IBIAS
C0 OUT VSS 2.9p
.ends ztc_opamp

* ztc_bias
.subckt ztc_bias VDD VSS IOUT ICAS NB NC
XMR0 IOUT NB VSS VSS sky130_fd_pr__nfet_01v8 l=3 w=1.5 nf=1
.ends

* ztc_sink
.subckt ztc_sink VDD VSS NB NC RANGE OUT
XMS0 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 l=3 w=1.5 nf=1
.ends
