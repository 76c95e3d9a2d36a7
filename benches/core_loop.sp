* core_loop: return ratio of the drawn reference core at PG by Tian's method
.include $ROOT/benches/core_split.spice

* OUTPUT BANK AS LOAD
* ztc_bias's reference diode, cascode replica and NB and NC filters in kit devices, so that
* the bench holds the drawn cells alone; the sinks' 40 unit gates hang on NB and their 44
* cascode gates of the 10 uA range on NC, behind the filters with their bypasses open
XMRC IOUT ICAS DREF 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=10
XMR DREF IOUT SR 0 sky130_fd_pr__nfet_01v8 W=3 L=3 m=10
XRSR SR 0 0 sky130_fd_pr__res_high_po W=0.35 L=42 m=10
XMCC ICAS ICAS YCAS 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=5
XMCB0 YCAS ICAS YCAS1 0 sky130_fd_pr__nfet_01v8 W=3 L=3
XMCB1 YCAS1 ICAS YCASR 0 sky130_fd_pr__nfet_01v8 W=3 L=3
XRSC YCASR 0 0 sky130_fd_pr__res_high_po W=0.35 L=42 m=5
XRFB IOUT NB 0 sky130_fd_pr__res_high_po W=0.35 L=1200
XRFC ICAS NC 0 sky130_fd_pr__res_high_po W=0.35 L=1800
XCNB NB 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=135 MF=1
XCNC NC 0 sky130_fd_pr__cap_mim_m3_1 W=45 L=90 MF=1
XMU 0 NB 0 0 sky130_fd_pr__nfet_01v8 W=3 L=3 m=40
XMC 0 NC 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 m=44
Cw_iout IOUT 0 40f
Cw_icas ICAS 0 40f

.include $ROOT/benches/tian.spice
.end
