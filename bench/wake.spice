rapldo wake-up from enable at 1 mA
.include bench/fixture.spice
.param load=1.2k

vsupply supply 0 {vdd}
venable enable 0 pulse(0 {vdd} 2u 10n 10n 20u 40u)
vfast fastsource 0 {fast*vdd}
vsense vout fb 0
rload vout 0 {load}

* bias probe: a unit mirror that copies NBIAS
bprobe probe_gate 0 v=v(xdut.xcore.nbias)
xprobe probe_drain probe_gate 0 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vprobe probe_drain 0 0.4

.control
save v(en) v(vout) i(vprobe) i(vsupply)
tran 2n 10u

* enable edge and bias start-up
let enable_half = vecmax(v(en)) / 2
meas tran t_enable when v(en)=$&enable_half rise=1
meas tran i_unit_final find i(vprobe) at=9.9u
let unit_90 = 0.9 * i_unit_final
meas tran t_unit_90 when i(vprobe)=$&unit_90 fall=1
let t_bias_us = (t_unit_90 - t_enable) * 1e6
let i_unit_ua = -i_unit_final * 1e6
echo "t_bias_us = $&t_bias_us"
echo "i_unit_ua = $&i_unit_ua"

* peak input current of the wake-up, to compare with the current limit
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
