rapldo load step 0.1 to 1 mA in 1 us and back
.include bench/fixture.spice
.param light=0 heavy=0.9m

vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd})
vfast fastsource 0 {fast*vdd}
vsense vout fb 0

* load: 0.1 mA resistor, a sink that starts once enabled, the step at 8 us and the release to 0.1 mA at 16 us,
* each with a 1 us edge
rload vout 0 12k
iload vout 0 pwl(0 0 3u 0 4u {light} 8u {light} 9u {heavy} 16u {heavy} 17u 0)

.control
save v(vout)
save @rload[i] @iload[current]
tran 5n 24u

* undershoot below the settled output before the step
meas tran vout_before find v(vout) at=7.9u
meas tran vout_lowest min v(vout) from=8u to=16u
let undershoot_mv = 1000 * (vout_before - vout_lowest)
echo "undershoot_mv = $&undershoot_mv"

* highest output after the release
meas tran vout_release_max max v(vout) from=16u to=24u
let vout_release_max_mv = 1000 * vout_release_max
echo "vout_release_max_mv = $&vout_release_max_mv"

* trace for the datasheet, load in mA
let load_ma = 1000 * (@rload[i] + @iload[current])
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt v(vout) load_ma
.endc
.end
