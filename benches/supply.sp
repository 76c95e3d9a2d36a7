* supply: settled supply current in the 10 uA range and the start-up branch's idle current
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
save i(vdd) @m.xdut.xref.xcore.xmsu1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xcore.xmst.msky130_fd_pr__nfet_01v8[id]
tran 20n 60u
meas tran idd_avg avg i(vdd) from=50u to=60u
meas tran pullup_avg avg @m.xdut.xref.xcore.xmsu1.msky130_fd_pr__pfet_01v8[id] from=50u to=60u
meas tran pulldown_avg avg @m.xdut.xref.xcore.xmst.msky130_fd_pr__nfet_01v8[id] from=50u to=60u
let idd = -idd_avg*1e6
let idle = (abs(pullup_avg) + abs(pulldown_avg))*1e9
echo "idd_ua = $&idd"
echo "startup_idle_na = $&idle"
.endc
.end
