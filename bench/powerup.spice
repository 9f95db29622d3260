rapldo power-up with EN tied to VIN at three ramps
.include bench/fixture.spice

* supply ramp from 0 V, EN follows VIN, 1 mA load at 1.2 V
vsupply supply 0 pwl(0 0 0.5u {vdd})
venable enable 0 pwl(0 0 0.5u {vdd})
vfast fastsource 0 {fast*vdd}
vsense vout fb 0
rload vout 0 1.2k

.csparam vfinal={vdd}

.control
save v(vin) v(vout) v(xdut.xcore.ready) i(vsupply)
let ramps = vector(3)
let ramps[0] = 0.5u
let ramps[1] = 5u
let ramps[2] = 200u
let index = 0
foreach name 0u5 5u 200u
  let ramp = ramps[index]
  let stop = 1.25 * ramp + 10u
  let step = ramp / 500
  alter @vsupply[pwl] = [ 0 0 $&ramp $&vfinal ]
  alter @venable[pwl] = [ 0 0 $&ramp $&vfinal ]
  tran $&step $&stop

  * highest output of the ramp
  meas tran vout_highest max v(vout)
  let vout_max_mv = vout_highest * 1000
  echo "vout_max_mv = $&vout_max_mv"

  * input current less the load's while READY is low
  let inside = -i(vsupply) - v(vout) / 1.2k
  let not_ready = v(xdut.xcore.ready) lt 0.5 * v(vin)
  let held = inside * not_ready
  let i_inside_ua = vecmax(held) * 1e6
  echo "i_inside_ua = $&i_inside_ua"

  * trace for the dip extractor
  set wr_singlescale
  set wr_vecnames
  wrdata powerup_{$name}.txt v(vin) v(vout) v(xdut.xcore.ready) inside
  let index = index + 1
end
.endc
.end
