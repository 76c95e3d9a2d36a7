* noise: current noise of every output from 1 kHz to 10 MHz in both ranges
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

* ammeter currents as voltages for .noise, 1 V/A (a CCVS adds no noise)
Hnz0 NZ0 0 Vam0 1
Hnz1 NZ1 0 Vam1 1
Hnz2 NZ2 0 Vam2 1
Hnz3 NZ3 0 Vam3 1

* The figures are .noise estimates, because ngspice's devices make no noise in a transient.
* noiseK is the current noise density of output K in A/sqrt(Hz), relK the same over its
* DC current, and unitsK the part of noiseK that comes from the output's own selected
* units with their source resistors (all ten in the 10 uA range, unit 0 alone in the 1 uA
* range). bypass_gate is the
* gate of the NB and NC filters' bypass over the supply at the operating point, near 0 while
* the filters are in.
.control
set wr_singlescale
set wr_vecnames

* ngspice reads a dot as part of a variable's name, so every name that follows a
* variable is held in a variable that starts with the dot
set model = .msky130_fd_pr__nfet_01v8
set spectrum = .onoise_spectrum
set own = .own
set unit = .xmu
set resistor = .xrs
set head = .rhead
set body = .rbody
set outputs = ( 0 1 2 3 )

* 10 UA RANGE
set units = ( 0 1 2 3 4 5 6 7 8 9 )
op
let bypass_gate = v(xdut.xbias.byp) / supply
print bypass_gate
set dcplot = $curplot
foreach out $outputs
  let dc$out = i(vam$out)
end

* .noise needs an AC value on its input source, although only the output noise is used
* The last 1 of each noise line keeps every device's density, which unitsK needs. The
* integrated plot is left current, and the densities are in the plot before it.
alter @vdd[acmag]=1
foreach out $outputs
  noise v(nz$out) vdd dec 20 1k 10meg 1
  setplot previous
  set here = $curplot
  let own = 0
  foreach k $units
    let own = own + onoise.m.xdut.xsink$out$unit$k$model ^ 2
    let own = own + onoise_r.xdut.xsink$out$resistor$k$head ^ 2 + onoise_r.xdut.xsink$out$resistor$k$body ^ 2
  end
  let own = sqrt(own)
  if $out = 0
    set collect = $curplot
  end
  setplot $collect
  set dc = .dc$out
  let noise$out = $here$spectrum
  let rel$out = noise$out / $dcplot$dc
  let units$out = $here$own
end
wrdata noise10.txt noise0 noise1 noise2 noise3 rel0 rel1 rel2 rel3 units0 units1 units2 units3

* 1 UA RANGE
alterparam range_level=0
reset
set units = ( 0 )
op
let bypass_gate = v(xdut.xbias.byp) / supply
print bypass_gate
set dcplot = $curplot
foreach out $outputs
  let dc$out = i(vam$out)
end
alter @vdd[acmag]=1
foreach out $outputs
  noise v(nz$out) vdd dec 20 1k 10meg 1
  setplot previous
  set here = $curplot
  let own = 0
  foreach k $units
    let own = own + onoise.m.xdut.xsink$out$unit$k$model ^ 2
    let own = own + onoise_r.xdut.xsink$out$resistor$k$head ^ 2 + onoise_r.xdut.xsink$out$resistor$k$body ^ 2
  end
  let own = sqrt(own)
  if $out = 0
    set collect = $curplot
  end
  setplot $collect
  set dc = .dc$out
  let noise$out = $here$spectrum
  let rel$out = noise$out / $dcplot$dc
  let units$out = $here$own
end
wrdata noise1.txt noise0 noise1 noise2 noise3 rel0 rel1 rel2 rel3 units0 units1 units2 units3
.endc
.end
