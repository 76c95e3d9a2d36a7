* pd: idle current and wake-up through PD, and the mode changes that must end live
.include $ROOT/spice/ztc_ref.spice
.include $ROOT/spice/ztcbias.spice
.include $ROOT/build/logic/ztc_trim_kit.spice
.include $ROOT/benches/ranges.spice
.csparam supply={vdd}
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
xdut VDD 0 OUT0 OUT1 OUT2 OUT3 RANGE0 RANGE1 RANGE2 RANGE3 PD RSTN SCK SDI SLD SDO ztcbias

* TRIM REGISTER HELD IN RESET
* on the kit's transistor-level cells, so that its leakage counts in the idle current
Vrstn RSTN 0 0
Vsck SCK 0 0
Vsdi SDI 0 0
Vsld SLD 0 0
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0

* PD
* A gate on the same supply drives PD through 1 kOhm with 10 ns edges. PD starts at level
* first, changes at edge1 and changes back at edge2. DC analyses see PD low.
.param first=0 edge1=60u edge2=160u
Vcontrol CONTROL 0 dc 0 pwl(0 {first} {edge1} {first} {edge1+10n} {1-first} {edge2} {1-first} {edge2+10n} {first})
Bpd PDD 0 v = v(VDD) * v(CONTROL)
Rpd PDD PD 1k

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vam0) i(vam1) i(vam2) i(vam3) xdut.xref.xamp.drive

* POWER-DOWN AND WAKE-UP
* live from the ramp, PD high from 60 us to 160 us
tran 10n 220u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata pd_wake.txt i0 i1 i2 i3
let idd = -i(vdd)
let out_max = abs(i0)
let out_max = out_max*(abs(i0) ge abs(i1)) + abs(i1)*(abs(i1) gt abs(i0))
let out_max = out_max*(out_max ge abs(i2)) + abs(i2)*(abs(i2) gt out_max)
let out_max = out_max*(out_max ge abs(i3)) + abs(i3)*(abs(i3) gt out_max)
meas tran idd_avg avg idd from=140u to=160u
meas tran out_avg max out_max from=140u to=160u
meas tran drive_1us find v(xdut.xref.xamp.drive) at=61u
meas tran drive_50us find v(xdut.xref.xamp.drive) at=110u
meas tran idd_1us find idd at=61u
meas tran idd_50us find idd at=110u
let pd_idd_na = idd_avg*1e9
let pd_out_na = out_avg*1e9
let pd_idd_1us_na = idd_1us*1e9
let pd_idd_50us_na = idd_50us*1e9
echo "pd_idd_na = $&pd_idd_na"
echo "pd_out_na = $&pd_out_na"
echo "pd_drive_1us_v = $&drive_1us"
echo "pd_drive_50us_v = $&drive_50us"
echo "pd_idd_1us_na = $&pd_idd_1us_na"
echo "pd_idd_50us_na = $&pd_idd_50us_na"

* PULSE OF 100 NS
alterparam edge2=60.1u
reset
tran 10n 120u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata pd_pulse.txt i0 i1 i2 i3

* HELD THROUGH THE RAMP, RELEASED AT 20 US
alterparam first=1
alterparam edge1=20u
alterparam edge2=1
reset
tran 10n 80u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata pd_after_ramp.txt i0 i1 i2 i3

* RELEASED DURING THE RAMP, AT 5 US
alterparam edge1=5u
reset
tran 10n 80u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata pd_in_ramp.txt i0 i1 i2 i3

* LIVE DC SOLUTION
alterparam first=0
reset
op
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata pd_op.txt i0 i1 i2 i3
.endc
.end
