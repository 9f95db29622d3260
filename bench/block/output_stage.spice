output stage testbench

.include netlist/output_stage.spice

* supply and enable
Vsup SUP 0 {vdd}
Rsup SUP VIN 1
Ven EN_SRC 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)
Ren EN_SRC EN 1k
Venb ENB_SRC 0 PWL(0 0 2u 0 2.01u {vdd})
Renb ENB_SRC ENB 1k

* FAST low
Vfasti FASTI 0 0
Vfastb FASTB 0 {vdd}

* bias-ready, falls 50 ns after EN as the stopped bias releases its detector
Vready READY_SRC 0 PWL(0 {vdd} 2.05u {vdd} 2.06u 0)
Rready READY_SRC READY 1k

* bias unit, stopped with the enable like the bias block
Ibias 0 NBIAS PWL(0 5u 2u 5u 2.01u 0)
Xdiode NBIAS NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Snbias NBIAS 0 ENB 0 nbias_switch
.model nbias_switch sw vt=1 vh=0.1 ron=1 roff=1e12

* stand-in for the OTA
* The output current saturates at 20 uA, the tail of the real OTA, and RUN stops it at disable.
Vref VREF 0 PWL(0 1.2)
Vrun RUN 0 PWL(0 1 2u 1 2.01u 0)
Bota GATE 0 I=20u*tanh(5*(V(VREF)-V(SENSE)))*V(RUN)
Rota VIN GATE 5Meg

* loop break at the transconductor input
Lbreak VOUT SENSE 1G
Cbreak INJECT SENSE 1
Vloop INJECT 0 DC 0 AC 1

* device under test and load
Xdut VIN 0 GATE VOUT EN ENB NBIAS READY FASTI FASTB output_stage
Xcload VOUT 0 cap_cmim w=365u l=365u
Iload VOUT 0 DC 1m
Rload VOUT 0 1e12

* AC short of VOUT for the gate capacitance
Chold HOLD 0 1
Rhold VOUT HOLD 1e15
Igate 0 GATE DC 0 AC 0

* threshold and gap for the pull-up time
.csparam vmid={vdd/2}
.csparam vhigh={vdd}
Bgap GAP 0 V=V(VIN)-V(GATE)

.control
set noaskquit

* check bias and pass device at 0.1 mA
alter iload dc=100u
op
let nbias_mv = 1000*v(nbias)
let i_bleed_ua = 1e6*(-i(vsup) - (v(vin)-v(gate))/5e6 - 100e-6)
let gm_pass = @n.xdut.xpass.nsg13_hv_pmos[gm]
let i_pass = @n.xdut.xpass.nsg13_hv_pmos[ids]
let gm_id_100u = gm_pass/abs(i_pass)
echo "nbias_mv = $&nbias_mv"
echo "i_bleed_ua = $&i_bleed_ua"
echo "gm_id_100u = $&gm_id_100u"

* find Vsg at 2 mA
alter iload dc=2m
op
let vsg_2ma_mv = 1000*(v(vin)-v(gate))
echo "vsg_2ma_mv = $&vsg_2ma_mv"

* measure gate capacitance at 2 mA, VOUT shorted for AC
alter rhold=1e-3
alter vloop ac=0
alter igate ac=1
ac lin 1 100k 100k
let c_total = imag(1/v(gate))/(2*pi*100k)
let c_miller = @c.xdut.xcc.c1[capacitance]
let c_gate_pf = 1e12*(c_total - c_miller)
let cc_pf = 1e12*c_miller
echo "cc_pf = $&cc_pf"
echo "c_gate_pf = $&c_gate_pf"
alter rhold=1e15
alter igate ac=0
alter vloop ac=1

* break the loop at each load, 1 mA last
foreach load 100u 2m 1m
  alter iload dc=$load
  ac dec 40 1k 1g
  let loop_gain = -v(vout)/v(sense)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac f_cross when gain_db=0 fall=1
  meas ac phase_cross find phase_deg at=f_cross
  let pm = 180 + phase_cross
  let fu = f_cross/1e6
  let gain_dc_db = gain_db[0]
  echo "pm_deg_$load = $&pm"
  echo "fu_mhz_$load = $&fu"
  echo "loop_dc_db_$load = $&gain_dc_db"
end
echo "fu_mhz = $&fu"

* disable with a 12 kOhm load
alter iload dc=0
alter rload=12k
save en ready gate vin vout gap vsup#branch
tran 2n 50u 0 10n
meas tran t_en when v(en)=$&vmid fall=1
meas tran t_gate when v(gap)=0.1 fall=1
let t_pullup_us = 1e6*(t_gate - t_en)
echo "t_pullup_us = $&t_pullup_us"
meas tran i_supply avg i(vsup) from=40u to=50u
let i_leak_ua = -1e6*i_supply
echo "i_leak_ua = $&i_leak_ua"
meas tran vout_on find v(vout) at=1.9u
meas tran vout_off find v(vout) at=50u
meas tran vout_low min v(vout)
let vout_on_mv = 1000*vout_on
let vout_off_mv = 1000*vout_off
let vout_min_mv = 1000*vout_low
echo "vout_on_mv = $&vout_on_mv"
echo "vout_off_mv = $&vout_off_mv"
echo "vout_min_mv = $&vout_min_mv"

* hold the gate on READY alone, then against the OTA's full sink from 5 us
alter @vref[pwl] = [ 0 1.2 5u 1.2 5.01u 3 ]
alter @ven[pwl] = [ 0 $&vhigh ]
alter @venb[pwl] = [ 0 0 ]
alter @vrun[pwl] = [ 0 1 ]
alter @ibias[pwl] = [ 0 5u ]
alter @vready[pwl] = [ 0 $&vhigh 2u $&vhigh 2.01u 0 ]
tran 2n 10u 0 10n
meas tran t_ready when v(ready)=$&vmid fall=1
meas tran t_hold when v(gap)=0.1 fall=1
let t_ready_pullup_us = 1e6*(t_hold - t_ready)
echo "t_ready_pullup_us = $&t_ready_pullup_us"
meas tran gap_hold find v(gap) at=10u
let gap_hold_mv = 1000*gap_hold
echo "gap_hold_mv = $&gap_hold_mv"

* disable on the pull-down alone
alter @ven[pwl] = [ 0 $&vhigh 2u $&vhigh 2.01u 0 ]
alter @venb[pwl] = [ 0 0 2u 0 2.01u $&vhigh ]
alter @vrun[pwl] = [ 0 1 2u 1 2.01u 0 ]
alter @ibias[pwl] = [ 0 5u 2u 5u 2.01u 0 ]
alter @vready[pwl] = [ 0 $&vhigh 2.05u $&vhigh 2.06u 0 ]
alter @vref[pwl] = [ 0 1.2 ]
alter rload=1e12
tran 5n 100u 0 20n
meas tran vout_hold find v(vout) at=100u
let vout_pulldown_mv = 1000*vout_hold
echo "vout_pulldown_mv = $&vout_pulldown_mv"
.endc

.end
