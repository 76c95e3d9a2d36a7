* release: outputs after PG is held at ground for 5 us once the loop runs, against the DC solution
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

* PG HOLD
* a kit switch on PG, driven through 1 kOhm with 10 ns edges, on from 10 us to 15 us
Vhold_gate HG 0 pwl(0 0 10u 0 10.01u {vdd} 15u {vdd} 15.01u 0)
Rhold_gate HG HGR 1k
XMHOLD xdut.xref.pg HGR 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3)
tran 10n 40u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata release_tran.txt i0 i1 i2 i3
op
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata release_op.txt i0 i1 i2 i3
.endc
.end
