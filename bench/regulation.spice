rapldo regulation at 0.1, 1 and 2 mA
.include bench/fixture.spice
.param middle=0.9m heavy=1.9m

vsupply supply 0 {vdd}
venable enable 0 pwl(0 0 0.5u 0 0.51u {vdd})
vfast fastsource 0 {fast*vdd}
vsense vout fb 0

* load: 0.1 mA resistor, then sinks of 0.9 and 1.9 mA while enabled (0.9 and 9.9 mA in the fast range)
rload vout 0 12k
iload vout 0 pwl(0 0 6u 0 7u {middle} 13u {middle} 14u {heavy})

.control
save v(vout)
tran 5n 20u

* settled output at each load
meas tran vout_light find v(vout) at=5.9u
meas tran vout_middle find v(vout) at=12.9u
meas tran vout_heavy find v(vout) at=19.9u
compose settled values $&vout_light $&vout_middle $&vout_heavy

* absolute and signed errors
let error_mv = 1000 * vecmax(abs(settled - 1.2))
let error_high_mv = 1000 * (vecmax(settled) - 1.2)
let error_low_mv = 1000 * (1.2 - vecmin(settled))
echo "error_mv = $&error_mv"
echo "error_high_mv = $&error_high_mv"
echo "error_low_mv = $&error_low_mv"
.endc
.end
