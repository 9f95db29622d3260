* error amplifier
.subckt ota VIN VSS FB VREF NBIAS GATE FASTI

* input pair, ABBAABBA
xfb_a mirror FB tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 32/2 per side, headroom for the fast range's tail at slow_hot
xref_a GATE VREF tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long L for gain
xref_b GATE VREF tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb_b mirror FB tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb_c mirror FB tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xref_c GATE VREF tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xref_d GATE VREF tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfb_d mirror FB tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load
xdiode mirror mirror VIN VIN sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 20 um2 at W/L 5, saturated with three times the tail
xmirror GATE mirror VIN VIN sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches the diode

* tail, four bias units
xtail1 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
xtail2 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
xtail3 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
xtail4 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror

* fast-range tail, six more units switched in their drains
* The gates stay on NBIAS, because switching them would take charge from NBIAS at every FAST edge.
xfastsw tail FASTI fasttail VSS sg13_hv_nmos w=40u l=0.5u ng=4 as=6.8p ad=6.8p ps=41.36u pd=41.36u $ a few mV at 30 uA, the units keep their headroom
xfast1 fasttail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
xfast2 fasttail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfast3 fasttail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfast4 fasttail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfast5 fasttail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xfast6 fasttail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends
