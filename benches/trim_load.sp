* trim_load: the whole IP at 27 C and 1.8 V, the trim register loads code ${code} through its serial port
.include ${header}
.include ${netlist}
.include ${root}/spice/ztc_ref.spice
.include ${root}/spice/ztcbias.spice
.include ${root}/build/logic/ztc_trim.spice

Vdd VDD 0 dc 1.8 pwl(0 0 10u 1.8)
xdut VDD 0 OUT0 OUT1 OUT2 OUT3 RANGE0 RANGE1 RANGE2 RANGE3 PD RSTN SCK SDI SLD SDO ztcbias
Vpd PD 0 0
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0

* RANGES
* OUT0 and OUT1 in the 10 uA range, OUT2 and OUT3 in the 1 uA range
Rrg0 VDD RANGE0 1k
Rrg1 VDD RANGE1 1k
Rrg2 0 RANGE2 1k
Rrg3 0 RANGE3 1k

* SERIAL WRITE
* SCK at 1 MHz from ${start} us, SDI changes on the falling edges, MSB first, and SLD is
* high at the eighth rising edge
Vrstn RSTN 0 pwl(0 0 15u 0 15.01u 1.8)
Vsck SCK 0 pwl(${sck})
Vsdi SDI 0 pwl(${sdi})
Vsld SLD 0 pwl(${sld})
Csdo SDO 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=27
save i(vam0) i(vam1) i(vam2) i(vam3) xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6
tran 20n ${stop}u
wrdata trim_load.txt i(vam0) i(vam1) i(vam2) i(vam3) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
.endc
.end
