rapldo shutdown current
.include bench/fixture.spice

* enable for 10 us, then hold EN low
vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd} 10u {vdd} 10.01u 0)
vfast fastsource 0 {fast*vdd}
vsense vout fb 0
rload vout 0 12k

.control
save v(vout) i(vsupply)
tran 10n 60u

* input current once everything has settled
meas tran supply_off avg i(vsupply) from=50u to=60u
let ishdn_ua = -supply_off * 1e6
echo "ishdn_ua = $&ishdn_ua"

* output while disabled
meas tran vout_lowest min v(vout) from=10u to=60u
meas tran vout_off find v(vout) at=60u
let vout_min_mv = vout_lowest * 1000
let vout_off_mv = vout_off * 1000
echo "vout_min_mv = $&vout_min_mv"
echo "vout_off_mv = $&vout_off_mv"
.endc
.end
