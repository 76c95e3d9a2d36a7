* loop: return ratio of the reference loop at PG by Tian's method
.include $ROOT/benches/core_split.spice
.include $ROOT/benches/bank_load.spice

.include $ROOT/benches/tian.spice
.end
