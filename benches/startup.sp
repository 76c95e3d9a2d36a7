* startup: outputs after a 10 us supply ramp from 0 V, against the live DC solution
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3)
tran 10n 40u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata startup_tran.txt i0 i1 i2 i3
op
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata startup_op.txt i0 i1 i2 i3
.endc
.end
