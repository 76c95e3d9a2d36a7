* match: the four outputs of one mismatch sample in the 10 uA range
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set wr_singlescale
set wr_vecnames
op
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata match.txt i0 i1 i2 i3
.endc
.end
