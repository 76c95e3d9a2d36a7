* output bank of ztcbias on IOUT and ICAS, every output held at 0.9 V in the 10 uA range
xbias VDD 0 IOUT ICAS SU NB NC 0 ztc_bias
xsink0 VDD 0 NB NC RANGE0 OUT0 0 ztc_sink
xsink1 VDD 0 NB NC RANGE1 OUT1 0 ztc_sink
xsink2 VDD 0 NB NC RANGE2 OUT2 0 ztc_sink
xsink3 VDD 0 NB NC RANGE3 OUT3 0 ztc_sink
Cw_iout IOUT 0 10f
Cw_icas ICAS 0 10f
Cw_nb NB 0 30f
Cw_nc NC 0 30f
Cw_su SU 0 10f
Rrg0 VDD RANGE0 1k
Rrg1 VDD RANGE1 1k
Rrg2 VDD RANGE2 1k
Rrg3 VDD RANGE3 1k
Vhold HOLD 0 0.9
Vam0 HOLD OUT0 0
Vam1 HOLD OUT1 0
Vam2 HOLD OUT2 0
Vam3 HOLD OUT3 0
