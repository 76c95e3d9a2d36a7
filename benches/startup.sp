* startup: outputs after a 10 us supply ramp from 0 V, against the live DC solution
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3) xdut.nb xdut.nc xdut.xbias.nbd xdut.xbias.ncd xdut.xbias.byp
tran 10n 60u
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata startup_tran.txt i0 i1 i2 i3

* FILTERED GATE LINES AND BYPASS
let nb_error = 1000*(v(xdut.nb) - v(xdut.xbias.nbd))
let nc_error = 1000*(v(xdut.nc) - v(xdut.xbias.ncd))
let bypass = v(xdut.xbias.byp)/supply
meas tran nb_error_mv find nb_error at=20u
meas tran nc_error_mv find nc_error at=20u
meas tran bypass_open_s when bypass=0.5 fall=last
let bypass_open_us = bypass_open_s*1e6
echo "bypass_open_us = $&bypass_open_us"
op
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata startup_op.txt i0 i1 i2 i3
.endc
.end
