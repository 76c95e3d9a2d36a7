* branches: settled supply current of every branch, 10 uA range, outputs held at 0.9 V
.csparam supply={vdd}
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})

* ZTCBIAS FROM ITS CELLS
* as spice/ztc_ref.spice and spice/ztcbias.spice, with an ammeter in every VDD pin and in
* every net that runs from ztc_core to another cell
Vcore VDD VDD_CORE 0
Vamp VDD VDD_AMP 0
Vbias VDD VDD_BIAS 0
Vsink0 VDD VDD_SINK0 0
Vsink1 VDD VDD_SINK1 0
Vsink2 VDD VDD_SINK2 0
Vsink3 VDD VDD_SINK3 0
xcore VDD_CORE 0 PG_CORE Z R_CORE IOUT_CORE IAMP_CORE ICAS_CORE SU 0 ztc_core
xres R 0 0 VDD VDD VDD 0 0 0 VDD ztc_res
xamp VDD_AMP 0 Z R PG IAMP 0 SU ztc_opamp
Vpg PG_CORE PG 0
Vr R_CORE R 0
Viout IOUT_CORE IOUT 0
Viamp IAMP_CORE IAMP 0
Vicas ICAS_CORE ICAS 0
xbias VDD_BIAS 0 IOUT ICAS SU NB NC 0 ztc_bias
xsink0 VDD_SINK0 0 NB NC RANGE0 OUT0 0 ztc_sink
xsink1 VDD_SINK1 0 NB NC RANGE1 OUT1 0 ztc_sink
xsink2 VDD_SINK2 0 NB NC RANGE2 OUT2 0 ztc_sink
xsink3 VDD_SINK3 0 NB NC RANGE3 OUT3 0 ztc_sink

* WIRE ESTIMATES
* as in ztc_ref and ztcbias
Cw_pg PG 0 6f
Cw_z Z 0 1f
Cw_r R 0 14f
Cw_iamp IAMP 0 8f
Cw_iout IOUT 0 10f
Cw_icas ICAS 0 10f
Cw_nb NB 0 30f
Cw_nc NC 0 30f
Cw_su SU 0 10f

* OUTPUTS AND RANGE PINS
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0
Rrg0 VDD RANGE0 1k
Rrg1 VDD RANGE1 1k
Rrg2 VDD RANGE2 1k
Rrg3 VDD RANGE3 1k

* START-UP REPLICAS
* The extracted core renumbers its devices, so the start-up pull-up and the PG pull-down are
* copied with their terminals held at the real devices' node voltages, as in the supply bench.
Ez c_z 0 Z 0 1
Esum c_sum 0 xcore.sum 0 1
Esu c_su 0 SU 0 1
Epg c_pg 0 PG 0 1
Esupply c_vdd 0 VDD 0 1
XRSU1 c_sum c_z c_vdd c_vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16
XRST c_pg c_su 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1

.control
save i(vdd) i(vcore) i(vamp) i(vbias) i(vsink0) i(vsink1) i(vsink2) i(vsink3)
+ i(vpg) i(vr) i(viout) i(viamp) i(vicas)
+ @m.xrsu1.msky130_fd_pr__pfet_01v8[id] @m.xrst.msky130_fd_pr__nfet_01v8[id] v(xbias.byp)
tran 20n 200u

* SETTLED AVERAGES
* The window starts long after the supply ramp, so that slow branches have settled.
meas tran idd avg i(vdd) from=190u to=200u
meas tran core avg i(vcore) from=190u to=200u
meas tran amp avg i(vamp) from=190u to=200u
meas tran bias avg i(vbias) from=190u to=200u
meas tran sink0 avg i(vsink0) from=190u to=200u
meas tran sink1 avg i(vsink1) from=190u to=200u
meas tran sink2 avg i(vsink2) from=190u to=200u
meas tran sink3 avg i(vsink3) from=190u to=200u
meas tran pg avg i(vpg) from=190u to=200u
meas tran r avg i(vr) from=190u to=200u
meas tran iout avg i(viout) from=190u to=200u
meas tran iamp avg i(viamp) from=190u to=200u
meas tran icas avg i(vicas) from=190u to=200u
meas tran pullup avg @m.xrsu1.msky130_fd_pr__pfet_01v8[id] from=190u to=200u
meas tran pulldown avg @m.xrst.msky130_fd_pr__nfet_01v8[id] from=190u to=200u
meas tran bypass avg v(xbias.byp) from=190u to=200u

* BRANCHES IN UA
let total_ua = -idd*1e6
let master_ua = pg*1e6
let r_leg_ua = r*1e6
let output_leg_ua = iout*1e6
let cascode_leg_ua = icas*1e6
let bias_floor_ua = iamp*1e6
let opamp_ua = amp*1e6
let core_rest_ua = (core - pg - r - iout - icas - iamp)*1e6
let bias_ua = bias*1e6
let sinks_ua = (sink0 + sink1 + sink2 + sink3)*1e6
let pins_ua = (core + amp + bias + sink0 + sink1 + sink2 + sink3)*1e6
let startup_na = (abs(pullup) + abs(pulldown))*1e9
let bypass_gate = bypass/supply
echo "total_ua = $&total_ua"
echo "pins_ua = $&pins_ua"
echo "master_ua = $&master_ua"
echo "core_rest_ua = $&core_rest_ua"
echo "r_leg_ua = $&r_leg_ua"
echo "output_leg_ua = $&output_leg_ua"
echo "cascode_leg_ua = $&cascode_leg_ua"
echo "opamp_ua = $&opamp_ua"
echo "bias_floor_ua = $&bias_floor_ua"
echo "bias_ua = $&bias_ua"
echo "sinks_ua = $&sinks_ua"
echo "startup_na = $&startup_na"
echo "bypass_gate = $&bypass_gate"
.endc
.end
