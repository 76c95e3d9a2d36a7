* core_loop: return ratio of the drawn reference core at PG by Tian's method
.include $ROOT/benches/core_split.spice

* OUTPUT BANK AS LOAD
* ztc_bias's reference diode and cascode replica in kit devices, so that the bench holds
* the drawn cells alone; the sinks' 40 unit gates hang on NB and their 44 cascode gates
* of the 10 uA range on NC
XMRC IOUT ICAS DREF 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=10
XMR DREF IOUT 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=3 m=10
XMCC ICAS ICAS YCAS 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=5
XMCB0 YCAS ICAS YCAS1 0 sky130_fd_pr__nfet_01v8 W=2 L=3
XMCB1 YCAS1 ICAS 0 0 sky130_fd_pr__nfet_01v8 W=2 L=3
XCNB IOUT 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1
XCNC ICAS 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1
XMU 0 IOUT 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=3 m=40
XMC 0 ICAS 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=44
Cw_iout IOUT 0 40f
Cw_icas ICAS 0 40f

.include $ROOT/benches/tian.spice
.end
