bias block with its mirror load

.include netlist/enable.spice
.include netlist/bias.spice

* supply and enable
VSUP SUP 0 {vdd}
RSUP SUP VIN 1
VENABLE ENSRC 0 pulse(0 {vdd} 2u 10n 10n 6u 40u)
RENABLE ENSRC ENPIN 1k

* block under test, behind the enable buffer
XENABLE VIN 0 ENPIN EN ENB enable
XBIAS VIN 0 EN ENB NBIAS READY bias

* output-stage pull-down gate on ENB
XENBLOAD 0 ENB 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output-stage gate hold on READY
XREADYLOAD VIN READY VIN VIN sg13_hv_pmos w=36u l=0.5u ng=4 as=6.12p ad=6.12p ps=49.36u pd=49.36u

* tail mirror, four units
XTAIL1 TAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTAIL2 TAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTAIL3 TAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTAIL4 TAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VTAIL TAIL 0 0.4

* fast-range tail units, switched off in their drains, where their gates load NBIAS the most
XFAST1 FASTTAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XFAST2 FASTTAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XFAST3 FASTTAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XFAST4 FASTTAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XFAST5 FASTTAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XFAST6 FASTTAIL NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VFASTTAIL FASTTAIL 0 0

* bleed mirror, five units
XBLEED1 BLEED NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBLEED2 BLEED NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBLEED3 BLEED NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBLEED4 BLEED NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBLEED5 BLEED NBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VBLEED BLEED 0 1.2
CNBIAS NBIAS 0 50f

* second copy on a supply ramp, EN tied to VIN
VRAMP RAMPSUP 0 pwl(0 0 10u {vdd})
RRAMP RAMPSUP RVIN 1
XRENABLE RVIN 0 RVIN REN RENB enable
XRAMP RVIN 0 REN RENB RNBIAS RREADY bias
XRENBLOAD 0 RENB 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRREADYLOAD RVIN RREADY RVIN RVIN sg13_hv_pmos w=36u l=0.5u ng=4 as=6.12p ad=6.12p ps=49.36u pd=49.36u
XRTAIL1 RTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRTAIL2 RTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRTAIL3 RTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRTAIL4 RTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VRTAIL RTAIL 0 0.4
XRFAST1 RFASTTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRFAST2 RFASTTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRFAST3 RFASTTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRFAST4 RFASTTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRFAST5 RFASTTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRFAST6 RFASTTAIL RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VRFASTTAIL RFASTTAIL 0 0
XRBLEED1 RBLEED RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRBLEED2 RBLEED RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRBLEED3 RBLEED RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRBLEED4 RBLEED RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRBLEED5 RBLEED RNBIAS 0 0 sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
VRBLEED RBLEED 0 1.2
CRNBIAS RNBIAS 0 50f

.control
save v(sup) v(en) v(ready) v(rvin) v(rready) i(vsup) i(vtail) i(vbleed) i(vrtail) @n.xbias.xmpweak.nsg13_hv_pmos[ids] @n.xbias.xmstart.nsg13_hv_nmos[ids]
tran 2n 14u 0 10n

* derive currents
let tail = -i(vtail)
let bleed = -i(vbleed)
let supply = -i(vsup)
let leg = abs(@n.xbias.xmpweak.nsg13_hv_pmos[ids])
let kick = abs(@n.xbias.xmstart.nsg13_hv_nmos[ids])
let ramp_tail = -i(vrtail)
let half = v(sup)[0]/2

* measure the enabled period
meas tran t_enable when v(en)=$&half rise=1
meas tran tail_end find tail at=7.99u
meas tran bleed_end find bleed at=7.99u
let tail_90 = 0.9*tail_end
meas tran t_tail when tail=$&tail_90 rise=1 td=2u
meas tran leg_on avg leg from=7u to=7.99u
meas tran kick_on avg kick from=7u to=7.99u
meas tran supply_on avg supply from=7u to=7.99u
meas tran t_ready when v(ready)=$&half rise=1 td=2u

* measure after the disable
meas tran supply_off avg supply from=13u to=14u

* measure the supply ramp
meas tran ramp_end find ramp_tail at=14u
let ramp_90 = 0.9*ramp_end
meas tran t_ramp when ramp_tail=$&ramp_90 rise=1

* find where READY comes up on the ramp
* Below about 1 V the detector and its buffer are in weak inversion and READY can follow VIN for a while,
* so the last rise through half of VIN is the one that counts.
meas tran ramp_ready_end find v(rready) at=14u
meas tran ramp_supply_end find v(rvin) at=14u
let ramp_ready_gap = v(rready) - v(rvin)/2
meas tran t_ramp_ready when ramp_ready_gap=0 rise=last
meas tran vin_ready_v find v(rvin) at=t_ramp_ready

* check that both copies started
let bias_started = tail_end gt 5e-6
let ramp_started = ramp_end gt 5e-6
let ramp_ready = ramp_ready_end gt 0.9*ramp_supply_end
print bias_started ramp_started ramp_ready
if ramp_ready = 0
  echo "Error: READY is low at the end of the supply ramp"
  quit 1
end

* report in uA and us
let t_bias_us = (t_tail - t_enable)*1e6
let i_bias_ua = tail_end/4*1e6
let i_tail_ua = tail_end*1e6
let i_bleed_ua = bleed_end*1e6
let i_startup_ua = leg_on*1e6
let i_kick_ua = kick_on*1e6
let i_on_ua = supply_on*1e6
let i_off_ua = supply_off*1e6
let t_ramp_us = t_ramp*1e6
let i_ramp_ua = ramp_end/4*1e6
let t_ready_us = (t_ready - t_enable)*1e6
print t_ready_us vin_ready_v
print t_bias_us i_bias_ua i_tail_ua i_bleed_ua i_startup_ua i_kick_ua i_on_ua i_off_ua t_ramp_us i_ramp_ua
.endc

.end
