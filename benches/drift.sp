* drift: output current from -40 C to 125 C in both ranges
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/ranges.spice

.control
set wr_singlescale
set wr_vecnames
save i(vam0) i(vam1) i(vam2) i(vam3) xdut.nb xdut.nc xdut.xbias.nbd xdut.xbias.ncd

* 10 UA RANGE
dc temp -40 125 5
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift10.txt i0 i1 i2 i3
let nb_offset = abs(v(xdut.nb) - v(xdut.xbias.nbd))
let nc_offset = abs(v(xdut.nc) - v(xdut.xbias.ncd))
meas dc nb_offset10 find nb_offset at=125
meas dc nc_offset10 find nc_offset at=125
* measures stay in this sweep's plot, so their values are kept as variables
set nb_offset10 = $&nb_offset10
set nc_offset10 = $&nc_offset10
* the 5 C grid misses 27 C, which the box method divides by
set appendwrite
dc temp 27 27 1
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift10.txt i0 i1 i2 i3
unset appendwrite

* 1 UA RANGE
alterparam range_level=0
reset
dc temp -40 125 5
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift1.txt i0 i1 i2 i3
let nb_offset = abs(v(xdut.nb) - v(xdut.xbias.nbd))
let nc_offset = abs(v(xdut.nc) - v(xdut.xbias.ncd))
meas dc nb_offset1 find nb_offset at=125
meas dc nc_offset1 find nc_offset at=125
set nb_offset1 = $&nb_offset1
set nc_offset1 = $&nc_offset1
set appendwrite
dc temp 27 27 1
let i0 = i(vam0)
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
wrdata drift1.txt i0 i1 i2 i3

* FILTER OFFSET AT 125 C
* leakage on a filtered node would flow through the filter's resistor
compose nb_offsets values $nb_offset10 $nb_offset1
compose nc_offsets values $nc_offset10 $nc_offset1
let nb_offset_uv = vecmax(nb_offsets)*1e6
let nc_offset_uv = vecmax(nc_offsets)*1e6
compose offsets values $&nb_offset_uv $&nc_offset_uv
let filter_offset_uv = vecmax(offsets)
echo "nb_offset_uv = $&nb_offset_uv"
echo "nc_offset_uv = $&nc_offset_uv"
echo "filter_offset_uv = $&filter_offset_uv"
.endc
.end
