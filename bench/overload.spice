rapldo heavy load, output short and recovery
.include bench/fixture.spice

vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd})
vfast fastsource 0 {fast*vdd}
vsense vout fb 0

* load: 1 mA resistor, plus 13 mA from 4 to 10 us
rload vout 0 1.2k
iload vout 0 pwl(0 0 4u 0 6u 13m 10u 13m 12u 0)

* short of VOUT to VSS through 1 Ohm from 15 to 25 us, 10 ns edges
vshort shorted 0 pwl(0 0 15u 0 15.01u 1 25u 1 25.01u 0)
bshort vout 0 i = v(vout) * v(shorted)

.control
save v(vout) v(shorted) i(vsupply)
tran 5n 35u

* output error at 14 mA
meas tran vout_heavy find v(vout) at=9.9u
let error_14ma_mv = 1000 * abs(vout_heavy - 1.2)
echo "error_14ma_mv = $&error_14ma_mv"

* input current while shorted
meas tran supply_short max i(vsupply) from=15u to=25u
meas tran supply_short_min min i(vsupply) from=15u to=25u
let i_short_ma = -supply_short_min * 1000
echo "i_short_ma = $&i_short_ma"
meas tran supply_settled avg i(vsupply) from=24u to=25u
let i_short_settled_ma = -supply_settled * 1000
echo "i_short_settled_ma = $&i_short_settled_ma"

* highest output after the release
meas tran vout_release_max max v(vout) from=25u to=35u
let vout_release_max_mv = 1000 * vout_release_max
echo "vout_release_max_mv = $&vout_release_max_mv"

* trace for the recovery time, counted from the release
let release = 1 - v(shorted)
set wr_singlescale
set wr_vecnames
wrdata overload.txt release v(vout)
.endc
.end
