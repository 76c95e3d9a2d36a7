* step: closed-loop response of PG to a 2% current step into R
.include $ROOT/benches/core_split.spice
.include $ROOT/benches/bank_load.spice
Istep 0 R pwl(0 0 40u 0 40.01u 0.2u)

.control
set wr_singlescale
set wr_vecnames
save v(pgb)
tran 5n 60u
wrdata step.txt v(pgb)
.endc
.end
