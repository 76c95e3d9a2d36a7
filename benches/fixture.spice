* ztcbias with PD low and every output held at 0.9 V through its own ammeter
.include $ROOT/spice/ztc_ref.spice
.include $ROOT/spice/ztcbias.spice
.include $ROOT/build/logic/ztc_trim.spice
.csparam supply={vdd}
* DC analyses see the full supply, transients start with a 10 us ramp from 0 V
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
xdut VDD 0 OUT0 OUT1 OUT2 OUT3 RANGE0 RANGE1 RANGE2 RANGE3 PD RSTN SCK SDI SLD SDO ztcbias
Vpd PD 0 0

* TRIM REGISTER HELD IN RESET
* every bench runs at the reset code, which gives the nominal resistor
Vrstn RSTN 0 0
Vsck SCK 0 0
Vsdi SDI 0 0
Vsld SLD 0 0
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0
