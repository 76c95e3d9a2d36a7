* model_blocks: ZTC device and resistor pair of the model's fit
.include ${header}
.include ${netlist}

* ZTC DEVICE
* PG at the supply holds the mirror off. The off Z units still leak into the diode (about
* 80 nA at ff and 125 C), so the R units, held at V(Z), measure that leakage beside them.
Vdd VDD 0 {vdd}
Vpg PG 0 {vdd}
Iz 0 Z dc 10u
Er R 0 Z 0 1
Vout IOUT 0 0
Vcas ICAS 0 0
Vamp IAMP 0 0
xcore VDD 0 PG Z R IOUT IAMP ICAS SU 0 ztc_core

* RESISTOR PAIR
Ires 0 TOP dc 10u
xres TOP 0 0 VDD VDD VDD 0 0 0 VDD ztc_res

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
${device_sweeps}
unset appendwrite
dc temp -40 125 5
let resistance = v(top) / 10u
wrdata resistor.txt resistance
.endc
.end
