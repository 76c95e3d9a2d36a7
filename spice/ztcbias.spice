* ztcbias: reference, cascode bias and four range-selectable sinks
.subckt ztcbias VDD VSS OUT0 OUT1 OUT2 OUT3 RANGE0 RANGE1 RANGE2 RANGE3 PD RSTN SCK SDI SLD SDO
xref VDD VSS IOUT ICAS SU PD T0 T1 T2 T3 T4 T5 T6 ztc_ref
xbias VDD VSS IOUT ICAS SU NB NC PD ztc_bias
xsink0 VDD VSS NB NC RANGE0 OUT0 PD ztc_sink
xsink1 VDD VSS NB NC RANGE1 OUT1 PD ztc_sink
xsink2 VDD VSS NB NC RANGE2 OUT2 PD ztc_sink
xsink3 VDD VSS NB NC RANGE3 OUT3 PD ztc_sink

* TRIM REGISTER
* T0 to T6 drive the trim switches of ztc_res
xtrim VDD VSS RSTN SCK SDI SLD SDO T0 T1 T2 T3 T4 T5 T6 ztc_trim

* WIRE ESTIMATES
* NB and NC run the length of the four sinks, about 300 um each
Cw_iout IOUT VSS 10f
Cw_icas ICAS VSS 10f
Cw_nb NB VSS 30f
Cw_nc NC VSS 30f
* SU from the start-up of ztc_core to the release delay of ztc_bias, about 100 um
Cw_su SU VSS 10f
* PD from its pin to ztc_ref and ztc_bias and along the four sinks, about 400 um
Cw_pd PD VSS 40f
.ends
