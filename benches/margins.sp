* margins: V_DS - V_DSAT of every op-amp device from a settled transient
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set devices = ( xm1.msky130_fd_pr__nfet_01v8_lvt xm2.msky130_fd_pr__nfet_01v8_lvt xm3.msky130_fd_pr__pfet_01v8_lvt xm4.msky130_fd_pr__pfet_01v8_lvt xm5.msky130_fd_pr__pfet_01v8_lvt xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 )
* a bracket right after a variable reads as its index, so the suffixes are variables too
set vds = "[vds]"
set vdsat = "[vdsat]"
foreach device $devices
  save @m.xdut.xref.xamp.$device$vds @m.xdut.xref.xamp.$device$vdsat
end
tran 20n 40u

* read at the last point, after the ramp and the start-up
foreach device $devices
  let margin = (abs(@m.xdut.xref.xamp.$device$vds) - abs(@m.xdut.xref.xamp.$device$vdsat))*1e3
  let last = margin[length(margin)-1]
  echo "margin_mv = $&last"
end
.endc
.end
