rapldo loop gain at 0.1, 0.3, 1 and 2 mA, or 0.1, 0.3, 1, 3 and 10 mA with FAST high
.include bench/fixture.spice

vsupply supply 0 {vdd}
venable enable 0 {vdd}
vfast fastsource 0 {fast*vdd}
iload vout 0 0.1m

* Tian probe between the load and FB
vinject fb vout dc 0 ac 1
iinject 0 vout dc 0 ac 0

.include bench/enabled_hints.spice

.csparam fast_range={fast}

.control
* loads of the range that FAST selects
if fast_range > 0.5
  set loads = ( 0.1m 0.3m 1m 3m 10m )
else
  set loads = ( 0.1m 0.3m 1m 2m )
end

foreach load $loads
  alter iload dc = $load
  let load_now = @iload[dc]

  * stop if the operating point lost the bias or the output
  op
  let nbias = v(xdut.xcore.nbias)
  if nbias < 0.3
    echo "Error: bias not running in the operating point at $load"
    quit 1
  end
  let vout_offset = abs(v(vout) - 1.2)
  if vout_offset gt 0.05
    echo "Error: output more than 50 mV from 1.2 V in the operating point at $load"
    quit 1
  end

  * voltage injection
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 40 100 1g
  let voltage_ratio = -v(vout) / v(fb)
  set voltage_plot = $curplot

  * current injection
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 100 1g
  let current_ratio = (1 + i(vinject)) / (-i(vinject))

  * combine into the loop gain
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv * current_ratio - 1) / (tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac f_cross when loop_db=0 fall=1
  meas ac phase_cross find loop_phase at=f_cross
  let pm_deg = 180 + phase_cross
  let fu_mhz = f_cross / 1e6
  let dc_gain_db = loop_db[0]
  echo "pm_deg = $&pm_deg"
  if load_now < 0.5m
    echo "pm_light_deg = $&pm_deg"
  else
    echo "pm_heavy_deg = $&pm_deg"
  end
  echo "fu_mhz = $&fu_mhz"
  echo "loop_dc_db = $&dc_gain_db"

  * trace for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$load}.txt loop_db loop_phase
end
.endc
.end
