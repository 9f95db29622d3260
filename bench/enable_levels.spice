rapldo EN at CMOS levels
.include bench/fixture.spice

* EN at VIN, then 0.7 VIN, back to VIN, and 0.3 VIN from 24 us
vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd} 6u {vdd} 6.01u {0.7*vdd} 17u {0.7*vdd} 17.01u {vdd}
+ 24u {vdd} 24.01u {0.3*vdd})
vfast fastsource 0 {fast*vdd}
vsense vout fb 0

* load: 0.1 mA resistor, plus 0.9 mA from 12 to 23 us while enabled
rload vout 0 12k
iload vout 0 pwl(0 0 12u 0 12.5u 0.9m 23u 0.9m 23.5u 0)

.control
save v(vout) v(en) i(vsupply)
tran 5n 70u

* output at each EN level and load
meas tran vout_light_full find v(vout) at=5.9u
meas tran vout_light_high find v(vout) at=11.9u
meas tran vout_heavy_high find v(vout) at=16.9u
meas tran vout_heavy_full find v(vout) at=22.9u
let shift_light_mv = 1000 * abs(vout_light_high - vout_light_full)
let shift_heavy_mv = 1000 * abs(vout_heavy_high - vout_heavy_full)
echo "en_high_shift_mv = $&shift_light_mv"
echo "en_high_shift_mv = $&shift_heavy_mv"

* input current with EN at 0.3 VIN, once settled
meas tran supply_low avg i(vsupply) from=60u to=70u
let i_en_low_ua = -supply_low * 1e6
echo "i_en_low_ua = $&i_en_low_ua"
meas tran vout_low find v(vout) at=70u
let vout_en_low_mv = 1000 * vout_low
echo "vout_en_low_mv = $&vout_en_low_mv"
.endc
.end
