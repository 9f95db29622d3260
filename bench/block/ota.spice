error amplifier block bench

.include netlist/enable.spice
.include netlist/bias.spice
.include netlist/ota.spice

* hold GATE at a target below VIN
* The servo sets FB at DC only, because the 1 F filter opens the loop above a few uHz.
.subckt servo gate vin fb target=1.0
bset set 0 v = 1.2 - 0.5*tanh(200*(v(gate) - v(vin) + target))
rfilter set fb 1meg
cfilter fb 0 1
.ends

* supply
vsupply supply 0 {vdd}
rsupply supply vin 1

* bias block, enabled through 1 kOhm
* NBIAS comes from the real bias so that the tail current follows the corner. Only the block's ports are
* connected, because its insides may change.
renable vin enpin 1k
xenable vin 0 enpin en enb enable
xbias vin 0 en enb nbias ready bias

* FAST through its own buffer, low unless a row sets it
.param fast=0
vfast fastpin_source 0 {fast*vdd}
rfast fastpin_source fastpin 1k
xfastbuffer vin 0 fastpin fasti fastb enable

* bias block loads of the core: output-stage switch gates and the bleed mirror
xenbload 0 enb 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreadyload vin ready vin vin sg13_hv_pmos w=36u l=0.5u ng=4 as=6.12p ad=6.12p ps=49.36u pd=49.36u
xbleed1 bleed nbias 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed2 bleed nbias 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed3 bleed nbias 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed4 bleed nbias 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed5 bleed nbias 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vbleed bleed 0 1.2

* reference through 10 kOhm
vreference reference 0 1.2

* measure gm1 with GATE held
vfb_gm fb_gm 0 dc 1.2 ac 0.5
vref_gm ref_source_gm 0 dc 1.2 ac 0.5 180
rref_gm ref_source_gm vref_gm 10k
vgate_gm vin gate_gm 1.0
cload_gm gate_gm 0 1p
xgm vin 0 fb_gm vref_gm nbias gate_gm fasti ota

* measure gain at VIN - 1.0 V
rref_gain reference vref_gain 10k
xservo_gain gate_gain vin fb_dc_gain servo target=1.0
vfb_gain fb_gain fb_dc_gain dc 0 ac 1
cload_gain gate_gain 0 1p
xgain vin 0 fb_gain vref_gain nbias gate_gain fasti ota

* measure offset at VIN - 0.9 V
rref_high reference vref_high 10k
xservo_high gate_high vin fb_high servo target=0.9
cload_high gate_high 0 1p
xhigh vin 0 fb_high vref_high nbias gate_high fasti ota

* measure offset at VIN - 2.0 V
rref_low reference vref_low 10k
xservo_low gate_low vin fb_low servo target=2.0
cload_low gate_low 0 1p
xlow vin 0 fb_low vref_low nbias gate_low fasti ota

* switch fully, wake-up direction
vfb_sink fb_sink 0 0
rref_sink reference vref_sink 10k
vgate_sink vin gate_sink 0.5
cload_sink gate_sink 0 1p
xsink vin 0 fb_sink vref_sink nbias gate_sink fasti ota

* switch fully, opposite direction
vfb_source fb_source 0 1.2
vref_source ref_source_source 0 0
rref_source ref_source_source vref_source 10k
vgate_source vin gate_source 0.5
cload_source gate_source 0 1p
xsource vin 0 fb_source vref_source nbias gate_source fasti ota

* switch fully at the lowest output
vfb_head fb_head 0 0
vref_head ref_source_head 0 1.16
rref_head ref_source_head vref_head 10k
vgate_head vin gate_head 0.5
cload_head gate_head 0 1p
xhead vin 0 fb_head vref_head nbias gate_head fasti ota

* balance at the lowest output
vcommon common 0 1.16
rref_balanced common vref_balanced 10k
xservo_balanced gate_balanced vin fb_dc_balanced servo target=1.0
bfb_balanced fb_balanced 0 v = v(fb_dc_balanced) - 0.04
cload_balanced gate_balanced 0 1p
xbalanced vin 0 fb_balanced vref_balanced nbias gate_balanced fasti ota

* start the servos at their targets
* Without this the operating point fails at slow_cold once the bias block is in the circuit, and ngspice falls
* back to a transient operating point that leaves the 1 F filters uncharged.
.nodeset v(fb_dc_gain)=1.2 v(fb_high)=1.2 v(fb_low)=1.2 v(fb_dc_balanced)=1.2
.nodeset v(gate_gain)={vdd-1.0} v(gate_high)={vdd-0.9} v(gate_low)={vdd-2.0} v(gate_balanced)={vdd-1.0}
.nodeset v(nbias)=0.7 v(xbias.pgate)={vdd-1.2} v(ready)={vdd} v(xbias.readyb)=0
.nodeset v(fasti)={fast*vdd} v(fastb)={vdd-fast*vdd}
.nodeset v(xgain.tail)=0.4 v(xhigh.tail)=0.4 v(xlow.tail)=0.4 v(xbalanced.tail)=0.35
.nodeset v(xgain.mirror)={vdd-1.1} v(xhigh.mirror)={vdd-1.1} v(xlow.mirror)={vdd-1.1} v(xbalanced.mirror)={vdd-1.1}

.csparam fast_range={fast}

.control
* Give every node 10 GOhm to ground, because with the 32/2 um pair the operating point at slow_cold fails every
* stepping method without it and falls back to a transient one with the servos discharged. 1 TOhm was not
* enough at the slow_cold_bcs crossing.
option rshunt=1e10
echo "running operating point"
op

* stop if the bias sits in its zero-current state, since every figure would be taken without a tail
let nbias_op_up = v(nbias) gt 0.3
if nbias_op_up = 0
  echo "Error: NBIAS is not up at the operating point"
  quit 1
end

* stop if a servo has not reached its target
let servo_errors = vector(4)
let servo_errors[0] = abs(v(vin) - v(gate_gain) - 1.0)
let servo_errors[1] = abs(v(vin) - v(gate_high) - 0.9)
let servo_errors[2] = abs(v(vin) - v(gate_low) - 2.0)
let servo_errors[3] = abs(v(vin) - v(gate_balanced) - 1.0)
let servo_error = vecmax(servo_errors)
if servo_error > 0.01
  echo "Error: a servo is off its target by $&servo_error V at the operating point"
  quit 1
end

let vdsat_head = @n.xhead.xtail1.nsg13_hv_nmos[vdss]
let vdsat_balanced = @n.xbalanced.xtail1.nsg13_hv_nmos[vdss]
let vdsat_fast_head = @n.xhead.xfast1.nsg13_hv_nmos[vdss]
let vdsat_fast_balanced = @n.xbalanced.xfast1.nsg13_hv_nmos[vdss]
let offset_high = 1000*(v(fb_high) - v(vref_high))
let offset_low = 1000*(v(fb_low) - v(vref_low))
let vsg_mirror = 1000*(v(vin) - v(xgain.mirror))
echo "offset_gate_0v9_mv = $&offset_high"
echo "offset_gate_2v0_mv = $&offset_low"
echo "vsg_mirror_mv = $&vsg_mirror"

echo "running ac"
ac dec 10 1 100meg
let gm1 = 1e6*mag(i(vgate_gm)[10])
let gain = db(v(gate_gain)[10])
echo "gm1_us = $&gm1"
echo "gain_db = $&gain"

* Take currents and tail levels from the transient, since a failed operating point would go unnoticed.
echo "running transient"
tran 5n 1u
let last = length(time) - 1
let i_sink = 1e6*i(vgate_sink)[last]
let i_source = -1e6*i(vgate_source)[last]
let overdrive = 1000*i_sink/ac1.gm1
let margin_head = 1000*(v(xhead.tail)[last] - op1.vdsat_head)
let margin_balanced = 1000*(v(xbalanced.tail)[last] - op1.vdsat_balanced)

* with FAST high the switched units sit one switch drop below the tail
if fast_range > 0.5
  let margin_fast_head = 1000*(v(xhead.fasttail)[last] - op1.vdsat_fast_head)
  let margin_fast_balanced = 1000*(v(xbalanced.fasttail)[last] - op1.vdsat_fast_balanced)
  let margin_head = min(margin_head, margin_fast_head)
  let margin_balanced = min(margin_balanced, margin_fast_balanced)
end
let vdsat_mv = 1000*op1.vdsat_head
let nbias_mv = 1000*v(nbias)[last]

* check that the bias has started, 2 uA a tail unit at least
let nbias_up = nbias_mv gt 300
let tail_up = i_sink gt 8
if nbias_up = 0
  echo "Error: NBIAS is not up at the end of the transient"
  quit 1
end
if tail_up = 0
  echo "Error: the tail current is not up at the end of the transient"
  quit 1
end

echo "i_sink_ua = $&i_sink"
echo "i_source_ua = $&i_source"
echo "vov_mv = $&overdrive"
echo "v_tail_min_mv = $&margin_head"
echo "v_tail_balanced_mv = $&margin_balanced"
echo "vdsat_tail_mv = $&vdsat_mv"
echo "v_nbias_mv = $&nbias_mv"
.endc

.end
