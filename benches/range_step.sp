* range_step: outputs 1 to 3 while RANGE0 toggles, both ways, with 1 ns edges
.include $ROOT/benches/fixture.spice
.param up=0
Vrg0 RD0 0 pwl(0 0 10u {vdd*(1-up)} 40u {vdd*(1-up)} 40.001u {vdd*up} 60u {vdd*up})
Rrg0 RD0 RANGE0 1k
Erg1 RD1 0 VDD 0 1
Erg2 RD2 0 VDD 0 1
Erg3 RD3 0 VDD 0 1
Rrg1 RD1 RANGE1 1k
Rrg2 RD2 RANGE2 1k
Rrg3 RD3 RANGE3 1k

.control
set wr_singlescale
set wr_vecnames
save i(vam1) i(vam2) i(vam3)

* RANGE0 FALLS
tran 2n 60u
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata range_down.txt i1 i2 i3

* RANGE0 RISES
alterparam up=1
reset
tran 2n 60u
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata range_up.txt i1 i2 i3
.endc
.end
