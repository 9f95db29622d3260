rapldo supply rejection at 1 mA
.include bench/fixture.spice

vsupply supply 0 dc {vdd} ac 1
venable enable 0 {vdd}
vsense vout fb 0
iload vout 0 1m

* operating-point hints for the enabled state, without which slow_cold
* falls back to ngspice's transient operating point
.nodeset v(vout)=1.2 v(xdut.xcore.nbias)=0.7 v(xdut.xcore.gate)={vdd-1.0} v(xdut.xcore.xout.vout_tap)={vdd-1.0}
.nodeset v(xdut.xcore.xbias.pgate)={vdd-1.3} v(xdut.xcore.xota.mirror)={vdd-1.4} v(xdut.xcore.xota.tail)=0.35

.control
* stop if the operating point lost the bias
op
let nbias = v(xdut.xcore.nbias)
if nbias < 0.3
  echo "Error: bias not running in the operating point"
  quit 1
end

* rejection from the VIN pin to VOUT
ac dec 20 1 100meg
let rejection = -db(v(vout) / v(vin))
meas ac psrr_dc_db find rejection at=10
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_min_db min rejection
.endc
.end
