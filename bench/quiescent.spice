rapldo quiescent current
.include bench/fixture.spice

vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd})
vfast fastsource 0 {fast*vdd}
vsense vout fb 0

* load: 0.1 mA resistor, plus 1.9 mA from 10 us
rload vout 0 12k
iload vout 0 pwl(0 0 10u 0 11u 1.9m)

.control
save v(vout) i(vsupply)
tran 5n 20u

* supply current less load current, averaged
let load = v(vout) / 12k
let ground = -i(vsupply) - load
meas tran ground_light avg ground from=8u to=10u
meas tran ground_heavy avg ground from=18u to=20u
let iq_light_ua = ground_light * 1e6
let iq_heavy_ua = (ground_heavy - 1.9m) * 1e6
echo "iq_ua = $&iq_light_ua"
echo "iq_ua = $&iq_heavy_ua"
.endc
.end
