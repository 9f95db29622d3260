rapldo supply rejection at 1 mA
.include bench/fixture.spice
.param load=1m

vsupply supply 0 dc {vdd} ac 1
venable enable 0 {vdd}
vfast fastsource 0 {fast*vdd}
vsense vout fb 0
iload vout 0 {load}

.include bench/enabled_hints.spice

.control
* stop if the operating point lost the bias or the output
op
let nbias = v(xdut.xcore.nbias)
if nbias < 0.3
  echo "Error: bias not running in the operating point"
  quit 1
end
let vout_offset = abs(v(vout) - 1.2)
if vout_offset gt 0.05
  echo "Error: output more than 50 mV from 1.2 V in the operating point"
  quit 1
end

* rejection from the VIN pin to VOUT
ac dec 20 1 100meg
let rejection = -db(v(vout) / v(vin))
meas ac psrr_dc_db find rejection at=10
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_min_db min rejection

* trace for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
