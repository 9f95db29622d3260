rapldo macro wake-up from enable at 1 mA
.include bench/fixture.spice
.param load=1.2k

vsupply supply 0 {vdd}
venable enable 0 pulse(0 {vdd} 2u 10n 10n 20u 40u)
vfast fastsource 0 {fast*vdd}
vsense vout fb 0
rload vout 0 {load}

.control
save v(en) v(vout) i(vsupply)
tran 2n 10u

* peak input current of the wake-up
meas tran supply_peak min i(vsupply) from=2u to=10u
let i_inrush_ma = -supply_peak * 1000
echo "i_inrush_ma = $&i_inrush_ma"

* lowest output of the run
meas tran vout_lowest min v(vout)
let vout_min_mv = vout_lowest * 1000
echo "vout_min_mv = $&vout_min_mv"

* trace for the wake-up extractor
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(vout)
.endc
.end
