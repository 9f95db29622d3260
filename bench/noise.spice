rapldo output noise at 1 mA
.include bench/fixture.spice
.param load=1m

vsupply supply 0 dc {vdd} ac 1
venable enable 0 {vdd}
vfast fastsource 0 {fast*vdd}
vsense vout fb 0
iload vout 0 {load}

.include bench/enabled_hints.spice

.control
* KLU gives wrong .noise results, so take the sparse solver
option sparse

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

* output noise with every device's own spectrum, for the post script to integrate
noise v(vout) vsupply dec 40 10 100k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
