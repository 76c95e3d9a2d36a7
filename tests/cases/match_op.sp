* Matching test record, one op with four known output currents
i0 0 n0 dc 10.2u
vam0 n0 0 dc 0
i1 0 n1 dc 9.9u
vam1 n1 0 dc 0
i2 0 n2 dc 9.7u
vam2 n2 0 dc 0
i3 0 n3 dc 10.2u
vam3 n3 0 dc 0
.control
set wr_singlescale
set wr_vecnames
op
wrdata match_op.txt i(vam0) i(vam1) i(vam2) i(vam3)
.endc
.end
