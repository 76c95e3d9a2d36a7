* Tian's two AC runs at the PG split, written for meas.loop
.control
set wr_singlescale
set wr_vecnames
save v(pga) v(pgb) i(vinj)

* VOLTAGE INJECTION
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 20 10 1g
wrdata loop_v.txt v(pga) v(pgb) i(vinj)

* CURRENT INJECTION
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 10 1g
wrdata loop_i.txt v(pga) v(pgb) i(vinj)
.endc
