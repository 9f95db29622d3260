rapldo load step 0.1 to 1 mA in 1 us
.include bench/fixture.spice

vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd})
vsense vout fb 0

* load: 0.1 mA resistor, plus 0.9 mA from 8 us with a 1 us edge
rload vout 0 12k
iload vout 0 pwl(0 0 8u 0 9u 0.9m)

.control
save v(vout)
save @rload[i] @iload[current]
tran 5n 16u

* undershoot below the settled light-load output
meas tran vout_before find v(vout) at=7.9u
meas tran vout_lowest min v(vout) from=8u to=16u
let undershoot_mv = 1000 * (vout_before - vout_lowest)
echo "undershoot_mv = $&undershoot_mv"

* trace for the datasheet, load in mA
let load_ma = 1000 * (@rload[i] + @iload[current])
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt v(vout) load_ma
.endc
.end
