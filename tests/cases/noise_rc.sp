* noise test record: four RC nodes with a known thermal noise from 1 kHz to 10 MHz
* node K: ra and rb in parallel (10k, 20k, 40k, 5k) with 100p, ra three times the parallel value
.param r0=10k r1=20k r2=40k r3=5k
I0 0 n0 dc 0 ac 1
I1 0 n1 dc 0 ac 1
I2 0 n2 dc 0 ac 1
I3 0 n3 dc 0 ac 1
Ra0 n0 0 {3*r0}
Rb0 n0 0 {1.5*r0}
C0 n0 0 100p
Ra1 n1 0 {3*r1}
Rb1 n1 0 {1.5*r1}
C1 n1 0 100p
Ra2 n2 0 {3*r2}
Rb2 n2 0 {1.5*r2}
C2 n2 0 100p
Ra3 n3 0 {3*r3}
Rb3 n3 0 {1.5*r3}
C3 n3 0 100p
.temp 27

* relK divides by a stand-in DC current of (K + 1) uA, unitsK is ra's part
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set spectrum = .onoise_spectrum
set own = .onoise_ra
foreach out 0 1 2 3
  noise v(n$out) i$out dec 20 1k 10meg 1
  setplot previous
  set here = $curplot
  if $out = 0
    set collect = $curplot
  end
  setplot $collect
  let noise$out = $here$spectrum
  let rel$out = noise$out / (($out + 1) * 1e-6)
  let units$out = $here$own$out
end
wrdata noise_rc.txt noise0 noise1 noise2 noise3 rel0 rel1 rel2 rel3 units0 units1 units2 units3
.endc
.end
