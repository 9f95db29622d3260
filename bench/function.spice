rapldo whole-regulator function
.include bench/fixture.spice

* supply ramp, EN follows VIN, disable at 29 us, enable at 33 us
vsupply supply 0 pwl(0 0 5u {vdd})
venable enable 0 pwl(0 0 5u {vdd} 29u {vdd} 29.01u 0 33u 0 33.01u {vdd})
vfast fastsource 0 {fast*vdd}
vsense vout fb 0

* load: 0.1 mA resistor, plus 1.9 mA while enabled (13 to 21 us)
rload vout 0 12k
iload vout 0 pwl(0 0 13u 0 14u 1.9m 21u 1.9m 22u 0)

.control
save v(vout) v(en) v(vin)
tran 5n 40u

* settled error at each state
meas tran vout_light find v(vout) at=12.5u
meas tran vout_heavy find v(vout) at=20.5u
meas tran vout_return find v(vout) at=28.5u
meas tran vout_wake find v(vout) at=39.5u
compose settled values $&vout_light $&vout_heavy $&vout_return $&vout_wake
let error_mv = 1000 * vecmax(abs(settled - 1.2))
echo "error_mv = $&error_mv"

* lowest output of the run
meas tran vout_lowest min v(vout)
let vout_min_mv = vout_lowest * 1000
echo "vout_min_mv = $&vout_min_mv"

* highest output of the run, power-up included
meas tran vout_highest max v(vout)
let vout_max_mv = vout_highest * 1000
echo "vout_max_mv = $&vout_max_mv"

* trace for the waveform plot
set wr_singlescale
set wr_vecnames
wrdata function.txt v(vin) v(en) v(vout)
.endc
.end
