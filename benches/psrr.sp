* psrr: supply rejection of every output from 10 Hz to 10 MHz in both ranges
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

* psrrK is |dI/I|/dV of output K in %/V, nb and nc are the AC voltages of the sinks'
* gate lines (xdut.nb, xdut.nc) in mV per volt on VDD. bypass_gate is the gate of the NB and
* NC filters' bypass over the supply at the operating point, near 0 while the filters are in.
.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3) v(xdut.nb) v(xdut.nc) v(xdut.xbias.byp)

* ngspice reads a dot as part of a variable's name, so the vector name that follows
* the plot's name is held in a variable that starts with the dot
set outputs = ( 0 1 2 3 )

* 10 UA RANGE
op
let bypass_gate = v(xdut.xbias.byp) / supply
print bypass_gate
set dcplot = $curplot
foreach out $outputs
  let dc$out = i(vam$out)
end
alter @vdd[acmag]=1
ac dec 40 10 10meg
foreach out $outputs
  set dc = .dc$out
  let psrr$out = mag(i(vam$out)) / $dcplot$dc * 100
end
let nb = mag(v(xdut.nb)) * 1000
let nc = mag(v(xdut.nc)) * 1000
wrdata psrr10.txt psrr0 psrr1 psrr2 psrr3 nb nc

* 1 UA RANGE
alterparam range_level=0
reset
op
let bypass_gate = v(xdut.xbias.byp) / supply
print bypass_gate
set dcplot = $curplot
foreach out $outputs
  let dc$out = i(vam$out)
end
alter @vdd[acmag]=1
ac dec 40 10 10meg
foreach out $outputs
  set dc = .dc$out
  let psrr$out = mag(i(vam$out)) / $dcplot$dc * 100
end
let nb = mag(v(xdut.nb)) * 1000
let nc = mag(v(xdut.nc)) * 1000
wrdata psrr1.txt psrr0 psrr1 psrr2 psrr3 nb nc
.endc
.end
