* Tian test records from a driver with gain 1000, a lead-lag and 17k output resistance
eamp d1 0 0 pgb 1000
r1 d1 d2 100k
r2 d2 d3 20
c1 d3 0 1.5915n
ebuf d4 0 d2 0 1
ro d4 pga 17k
vinj pgb pga dc 0 ac 1
iinj 0 pgb dc 0 ac 0
rl pgb 0 100k
cl pgb 0 10p
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
wrdata loop_tian_v.txt v(pga) v(pgb) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 1g
wrdata loop_tian_i.txt v(pga) v(pgb) i(vinj)
.endc
.end
