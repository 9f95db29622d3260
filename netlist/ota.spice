* error amplifier
.subckt ota VIN VSS FB VREF NBIAS GATE

* input pair, ABBA quad
xfb_a mirror FB tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 16/2 per side for 0.2 V overdrive
xref_a GATE VREF tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long L for gain
xref_b GATE VREF tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half of the VREF side
xfb_b mirror FB tail VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half of the FB side

* mirror load
xdiode mirror mirror VIN VIN sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 20 um2 for matching, Vsg near 1.4 V
xmirror GATE mirror VIN VIN sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matches the diode

* tail, four bias units
xtail1 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
xtail2 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
xtail3 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
xtail4 tail NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit of the bias mirror
.ends
