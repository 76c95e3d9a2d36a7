* cycle: start-up after the supply has run the IP, fallen to 0 V and stayed off
.include $ROOT/spice/ztc_ref.spice
.include $ROOT/spice/ztcbias.spice
.include $ROOT/build/logic/ztc_trim_kit.spice
.csparam supply={vdd}

* SUPPLY
* a 10 us ramp, live until 60 us, a 1 us fall, 0 V for the time off, then a second 10 us ramp.
* DC analyses see the full supply.
.param off=20u
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd} 60u {vdd} 61u 0 {61u+off} 0 {71u+off} {vdd})
xdut VDD 0 OUT0 OUT1 OUT2 OUT3 RANGE0 RANGE1 RANGE2 RANGE3 PD RSTN SCK SDI SLD SDO ztcbias

* TRIM REGISTER IN RESET, PD LOW
* the register is on the kit's transistor-level cells, so that it loses its state with the supply
Vpd PD 0 0
Vrstn RSTN 0 0
Vsck SCK 0 0
Vsdi SDI 0 0
Vsld SLD 0 0

* OUTPUTS AND RANGES
* outputs held at 0.9 V, OUT0 and OUT1 in the 10 uA range and OUT2 and OUT3 in the 1 uA range,
* range pins through 1 kOhm from a gate on VDD or from VSS
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0
Erg0 RD0 0 VDD 0 1
Erg1 RD1 0 VDD 0 1
Rrg0 RD0 RANGE0 1k
Rrg1 RD1 RANGE1 1k
Rrg2 0 RANGE2 1k
Rrg3 0 RANGE3 1k

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3) xdut.xbias.byp

* OFF FOR 20 US
* the step is capped at 200 ns, because the steps of the long time off need not be short
tran 10n 181u 0 200n
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata cycle_short.txt i0 i1 i2 i3
meas tran gate_at_fall find v(xdut.xbias.byp) at=60u
let closed_short = gate_at_fall/supply ge 0.5
set closed_short = "$&closed_short"

* OFF FOR 1 MS
alterparam off=1m
reset
tran 10n 1181u 0 200n
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata cycle_long.txt i0 i1 i2 i3
meas tran gate_at_fall find v(xdut.xbias.byp) at=60u
let closed_long = gate_at_fall/supply ge 0.5

* A bypass still closed when the supply falls leaves DLY short of VDD, a milder case than
* the one that the rows are for, so each such record is counted.
let cycle_bypass_closed = $closed_short + closed_long
echo "cycle_bypass_closed = $&cycle_bypass_closed"

* LIVE DC SOLUTION
alterparam off=20u
reset
op
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata cycle_op.txt i0 i1 i2 i3
.endc
.end
