* line: output current over a 1.62 V to 1.98 V supply in both ranges
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3)

* 10 UA RANGE
dc vdd 1.62 1.98 0.01
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata line10.txt i0 i1 i2 i3

* 1 UA RANGE
alterparam range_level=0
reset
dc vdd 1.62 1.98 0.01
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata line1.txt i0 i1 i2 i3
.endc
.end
