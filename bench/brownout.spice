rapldo falling supply with EN tied to VIN
.include bench/fixture.spice

* VIN settles, then falls to 1.5 V in 200 us, 1 mA load
vsupply supply 0 pwl(0 0 5u {vdd} 20u {vdd} 220u 1.5)
venable enable 0 pwl(0 0 5u {vdd} 20u {vdd} 220u 1.5)
vfast fastsource 0 {fast*vdd}
vsense vout fb 0
rload vout 0 1.2k

.control
save v(vin) v(vout) v(xdut.xcore.ready)
tran 50n 230u

* input at which the output leaves the 2% band
meas tran t_dropout when v(vout)=1.176 fall=last
meas tran vin_dropout_v find v(vin) at=t_dropout
echo "vin_dropout_v = $&vin_dropout_v"

* input at which READY falls
let ready_gap = v(xdut.xcore.ready) - 0.5 * v(vin)
meas tran t_ready_fall when ready_gap=0 fall=last
meas tran vin_ready_fall_v find v(vin) at=t_ready_fall
echo "vin_ready_fall_v = $&vin_ready_fall_v"
.endc
.end
