* drift: output current from -40 C to 125 C in both ranges
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3)

* 10 UA RANGE
dc temp -40 125 5
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift10.txt i0 i1 i2 i3
* the 5 C grid misses 27 C, which the box method divides by
set appendwrite
dc temp 27 27 1
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift10.txt i0 i1 i2 i3
unset appendwrite

* 1 UA RANGE
alterparam range_level=0
reset
dc temp -40 125 5
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift1.txt i0 i1 i2 i3
set appendwrite
dc temp 27 27 1
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift1.txt i0 i1 i2 i3
.endc
.end
