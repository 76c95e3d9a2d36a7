* supply: settled supply current in the 10 uA range and the start-up branch's idle current
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

* REPLICAS
* Extracted netlists renumber their devices, so the start-up pull-up MSU1 and the PG
* pull-down MST are copied with their terminals held at the real devices' node voltages.
Ez c_z 0 xdut.xref.z 0 1
Esum c_sum 0 xdut.xref.xcore.sum 0 1
Esu c_su 0 xdut.su 0 1
Epg c_pg 0 xdut.xref.pg 0 1
Esupply c_vdd 0 VDD 0 1
XRSU1 c_sum c_z c_vdd c_vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16
XRST c_pg c_su 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1

.control
save i(vdd) @m.xrsu1.msky130_fd_pr__pfet_01v8[id] @m.xrst.msky130_fd_pr__nfet_01v8[id]
tran 20n 60u
meas tran idd_avg avg i(vdd) from=50u to=60u
meas tran pullup_avg avg @m.xrsu1.msky130_fd_pr__pfet_01v8[id] from=50u to=60u
meas tran pulldown_avg avg @m.xrst.msky130_fd_pr__nfet_01v8[id] from=50u to=60u
let idd = -idd_avg*1e6
let idle = (abs(pullup_avg) + abs(pulldown_avg))*1e9
echo "idd_ua = $&idd"
echo "startup_idle_na = $&idle"
.endc
.end
