* Box drift test records with a known I(T)
b0 0 n0 i = 10u*(1 + 300e-6*temper)
vam0 n0 0 dc 0
b1 0 n1 i = 1u*(1 - 4e-6*(temper - 40)*(temper - 40))
vam1 n1 0 dc 0
b2 0 n2 i = 10u*(1 - 200e-6*temper)
vam2 n2 0 dc 0
.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
wrdata drift_no27.txt i(vam0) i(vam1) i(vam2)
wrdata drift_grid.txt i(vam0) i(vam1) i(vam2)
set appendwrite
dc temp 27 27 1
wrdata drift_grid.txt i(vam0) i(vam1) i(vam2)
.endc
.end
