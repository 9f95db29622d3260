* output stage
.subckt output_stage VIN VSS GATE VOUT EN ENB NBIAS READY FASTI FASTB

* pass device
Xpass VOUT GATE VIN VIN sg13_hv_pmos w=400u l=0.5u ng=100 $ 2 mA at Vsg 1.1 V slow_cold, moderate inversion at 0.1 mA
+ as=77.2p ad=77.2p ps=446.6u pd=446.6u $ two rows of 50 fingers of 4 um, strips wide enough for 30 mA

* Miller capacitor and nulling resistor
* The bottom plate (MINUS) is placed on VOUT so that its substrate capacitance lands on the 200 pF output
* instead of the gate. The resistor sits on the gate side and adds only a few fF there.
Xcc VOUT_TAP VOUT cap_cmim w=61.6u l=61.6u $ 5.7 pF, crossover near 2.8 MHz for 100 uS
Xrz1 GATE RZ1 VSS rppd w=1u l=7u b=0 $ five 7 um segments, 9.4 kOhm, matched to Rb in one array
Xrz2 RZ1 RZ2 VSS rppd w=1u l=7u b=0
Xrz3 RZ2 RZ3 VSS rppd w=1u l=7u b=0
Xrz4 RZ3 RZ4 VSS rppd w=1u l=7u b=0
Xrz5 RZ4 VOUT_TAP VSS rppd w=1u l=7u b=0

* nulling resistor of the fast range
* FAST raises gm1 about twice, so the zero must follow the crossover up. The switch shorts three segments.
Xrzfastn RZ2 FASTI VOUT_TAP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ conducts best where the gate sits low
Xrzfastp RZ2 FASTB VOUT_TAP VIN sg13_hv_pmos w=20u l=0.5u ng=2 as=3.4p ad=6.8p ps=21.36u pd=40.72u $ conducts best where the gate sits high

* gate pull-ups while disabled or before the bias runs
Xpullup GATE EN VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate to VIN in under 0.1 us, few fF on the gate
Xhold GATE READY VIN VIN sg13_hv_pmos w=36u l=0.5u ng=4 as=6.12p ad=6.12p ps=49.36u pd=49.36u $ W/L 72, holds the gate node against a 0.5 us VIN ramp from about 1 V

* output bleed
Xbleed1 VOUT NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ bias unit
Xbleed2 VOUT NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ bias unit
Xbleed3 VOUT NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ bias unit
Xbleed4 VOUT NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ bias unit
Xbleed5 VOUT NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ bias unit

* output pull-down while disabled
Xpulldown VOUT ENB VSS VSS sg13_hv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tens of kOhm, holds VOUT at 0 V against pass leakage

.ends output_stage
