* margins: V_DS - V_DSAT of every op-amp device from a settled transient
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

* REPLICAS
* Extracted netlists renumber their devices, so each op-amp device (one half or one
* finger group of it, as drawn) is copied here with its terminals held at the node
* voltages of the real one; the copy's V_DSAT is then the real device's. The copies
* load nothing.
Estage1 c_stage1 0 xdut.xref.xamp.stage1 0 1
Emirror c_mirror 0 xdut.xref.xamp.mirror 0 1
Esource1 c_s1 0 xdut.xref.xamp.s1 0 1
Esource2 c_s2 0 xdut.xref.xamp.s2 0 1
Etail c_tail 0 xdut.xref.xamp.tail 0 1
Edrive c_drive 0 xdut.xref.xamp.drive 0 1
Einp c_inp 0 xdut.xref.z 0 1
Einn c_inn 0 xdut.xref.r 0 1
Eout c_out 0 xdut.xref.pg 0 1
Ebias c_bias 0 xdut.xref.iamp 0 1
Esupply c_vdd 0 VDD 0 1
XR1 c_stage1 c_inp c_s1 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XR2 c_mirror c_inn c_s2 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=8
XR3 c_mirror c_mirror c_vdd c_vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=8
XR4 c_stage1 c_mirror c_vdd c_vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=8
XR5 c_drive c_stage1 c_vdd c_vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1
XR6 c_drive c_bias 0 0 sky130_fd_pr__nfet_01v8 W=90 L=1 nf=15
XR7 c_tail c_bias 0 0 sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4
XR8 c_bias c_bias 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=5
XRN c_out c_drive 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1

.control
set devices = ( xr1.msky130_fd_pr__nfet_01v8_lvt xr2.msky130_fd_pr__nfet_01v8_lvt xr3.msky130_fd_pr__pfet_01v8_lvt xr4.msky130_fd_pr__pfet_01v8_lvt xr5.msky130_fd_pr__pfet_01v8_lvt xr6.msky130_fd_pr__nfet_01v8 xr7.msky130_fd_pr__nfet_01v8 xr8.msky130_fd_pr__nfet_01v8 xrn.msky130_fd_pr__nfet_01v8 )
* a bracket right after a variable reads as its index, so the suffixes are variables too
set vds = "[vds]"
set vdsat = "[vdsat]"
foreach device $devices
  save @m.$device$vds @m.$device$vdsat
end
tran 20n 40u

* read at the last point, after the ramp and the start-up
foreach device $devices
  let margin = (abs(@m.$device$vds) - abs(@m.$device$vdsat))*1e3
  let last = margin[length(margin)-1]
  echo "margin_mv = $&last"
end
.endc
.end
