* range_step: outputs 1 to 3 while RANGE0 toggles, both ways, with 1 ns edges
.include $ROOT/benches/fixture.spice
.param up=0
.param event=100u
Vrg0 RD0 0 pwl(0 0 10u {vdd*(1-up)} {event} {vdd*(1-up)} {event+1n} {vdd*up} 180u {vdd*up})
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
save i(vam1) i(vam2) i(vam3) v(xdut.xbias.byp)

* bypass is the gate of the NB and NC filters' bypass over the supply, high while it conducts.
* The largest step is 20 ns, not the 2 ns print step, and the edge's breakpoint and the step
* control take smaller ones there. At tt, before the filters, that moved the peak by less than
* 0.01% of the current and cut the run time to a fifth (range_step, extracted core).

* RANGE0 FALLS
tran 2n 180u 0 20n
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
let bypass = v(xdut.xbias.byp)/supply
wrdata range_down.txt i1 i2 i3 bypass

* RANGE0 RISES
alterparam up=1
reset
tran 2n 180u 0 20n
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
let bypass = v(xdut.xbias.byp)/supply
wrdata range_up.txt i1 i2 i3 bypass
.endc
.end
