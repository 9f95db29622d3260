rapldo FAST toggled while regulating
.include bench/fixture.spice

* FAST up and down at 1 mA, again at 2 mA, then high at 5 mA, at 0.7 VIN from 34 us
vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd})
vfast fastsource 0 pwl(0 0 5u 0 5.01u {vdd} 10u {vdd} 10.01u 0 19u 0 19.01u {vdd} 24u {vdd} 24.01u 0
+ 28u 0 28.01u {vdd} 34u {vdd} 34.01u {0.7*vdd})
vsense vout fb 0

* load: 1 mA resistor, plus 1 mA from 14 us and 4 mA from 29 us, each with a 1 us edge
rload vout 0 1.2k
iload vout 0 pwl(0 0 14u 0 15u 1m 29u 1m 30u 4m)

.control
save v(vout) v(fast)
tran 5n 40u

* furthest output from 1.2 V around each FAST edge, away from the load edges
meas tran light_high max v(vout) from=4.5u to=13.5u
meas tran light_low min v(vout) from=4.5u to=13.5u
meas tran heavy_high max v(vout) from=18.5u to=27.5u
meas tran heavy_low min v(vout) from=18.5u to=27.5u
compose extremes values $&light_high $&light_low $&heavy_high $&heavy_low
let mode_change_mv = 1000 * vecmax(abs(extremes - 1.2))
echo "mode_change_mv = $&mode_change_mv"

* output shift with FAST at 0.7 VIN against FAST at VIN, 5 mA
meas tran vout_fast_full find v(vout) at=33.9u
meas tran vout_fast_high find v(vout) at=39.9u
let fast_high_shift_mv = 1000 * abs(vout_fast_high - vout_fast_full)
echo "fast_high_shift_mv = $&fast_high_shift_mv"

* trace for the datasheet
set wr_singlescale
set wr_vecnames
wrdata mode_change.txt v(fast) v(vout)
.endc
.end
