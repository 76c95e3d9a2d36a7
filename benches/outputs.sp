* outputs: sink current from 0.5 V to the supply in both ranges
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3)

* 10 UA RANGE
dc vhold 0.5 $&supply 0.01
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata outputs10.txt i0 i1 i2 i3

* 1 UA RANGE
alterparam range_level=0
reset
dc vhold 0.5 $&supply 0.01
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata outputs1.txt i0 i1 i2 i3
.endc
.end
