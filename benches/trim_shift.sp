* trim_shift: the trim register's ngspice view alone, reset code at DC and a code shifted in at 50 MHz
.include $ROOT/build/logic/ztc_trim.spice

Vdd VDD 0 dc {vdd} ac 1
xtrim VDD 0 RSTN SCK SDI SLD SDO T0 T1 T2 T3 T4 T5 T6 ztc_trim

* TRIM SWITCH GATES
* about the gate of a 20 Ohm nfet_01v8 switch (W near 20 um, L = 0.15 um) with its wire
C0 T0 0 40f
C1 T1 0 40f
C2 T2 0 40f
C3 T3 0 40f
C4 T4 0 40f
C5 T5 0 40f
C6 T6 0 40f
Csdo SDO 0 20f

* SERIAL WRITE OF CODE 42
* RSTN is low from time 0 and rises at 30 ns. SDI and SLD change on the falling edges of
* SCK, and the rising edges at 60 ns to 180 ns shift 0101010 in, MSB first. SLD is high
* at the rising edge at 200 ns, which loads the code.
Vrstn RSTN 0 dc 0 pwl(0 0 30n 0 30.1n {vdd})
Vsck SCK 0 dc 0 pulse(0 {vdd} 60n 100p 100p 9.9n 20n)
Vsdi SDI 0 dc 0 pwl(0 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0 110n 0 110.1n {vdd} 130n {vdd}
+ 130.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0)
Vsld SLD 0 dc 0 pwl(0 0 190n 0 190.1n {vdd} 210n {vdd} 210.1n 0)

.control
set wr_singlescale
set wr_vecnames

* RESET CODE AT DC
op
let half = v(vdd) / 2
let trim_dc_code = (v(t0) gt half) + 2*(v(t1) gt half) + 4*(v(t2) gt half) + 8*(v(t3) gt half) + 16*(v(t4) gt half) + 32*(v(t5) gt half) + 64*(v(t6) gt half)
print trim_dc_code

* RESET CODE OVER TEMPERATURE
dc temp -40 125 5
let half = v(vdd) / 2
let code = (v(t0) gt half) + 2*(v(t1) gt half) + 4*(v(t2) gt half) + 8*(v(t3) gt half) + 16*(v(t4) gt half) + 32*(v(t5) gt half) + 64*(v(t6) gt half)
let trim_temp_code_min = vecmin(code)
let trim_temp_code_max = vecmax(code)
print trim_temp_code_min trim_temp_code_max

* SHIFT AND LOAD
tran 10p 300n
meas tran b0 find v(t0) at=290n
meas tran b1 find v(t1) at=290n
meas tran b2 find v(t2) at=290n
meas tran b3 find v(t3) at=290n
meas tran b4 find v(t4) at=290n
meas tran b5 find v(t5) at=290n
meas tran b6 find v(t6) at=290n
let half = v(vdd)[0] / 2
let trim_code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half)
print trim_code

* EDGES AT THE SWITCH GATES
* 10% to 90% of the supply on the bits that the load moves up (T5) and down (T6)
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran rise trig v(t5) val=$&low rise=1 targ v(t5) val=$&high rise=1
meas tran fall trig v(t6) val=$&high fall=1 targ v(t6) val=$&low fall=1
let trim_rise_ps = rise * 1e12
let trim_fall_ps = fall * 1e12
print trim_rise_ps trim_fall_ps
wrdata trim_shift.txt v(sck) v(sdi) v(sld) v(sdo) v(t5) v(t6)

* SMALL SIGNAL
* a high bit follows the supply, a low bit stays at ground
ac dec 5 1k 10meg
let trim_ac_high = abs(v(t0)[0])
let trim_ac_low = abs(v(t3)[0])
print trim_ac_high trim_ac_low
noise v(t3) vdd dec 5 1k 10meg
let trim_noise_uv = onoise_total * 1e6
print trim_noise_uv
.endc
.end
