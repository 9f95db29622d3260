* rapldo with output capacitor
.subckt rapldo VIN VSS EN FAST VREF FB VOUT
xcore VIN VSS EN FAST VREF FB VOUT rapldo_core

* output capacitor, 200 pF in 24 plates outside the core, as drawn in rapldo_cout
* One MIM may cover at most 5625 um2 (MIM.g), so the plates are 88.13 x 63 um. With the model's area and edge
* terms they give 200.17 pF, the value of four 182.6 um plates within 0.01%.
xcout1 VOUT VSS cap_cmim w=88.13u l=63u
xcout2 VOUT VSS cap_cmim w=88.13u l=63u
xcout3 VOUT VSS cap_cmim w=88.13u l=63u
xcout4 VOUT VSS cap_cmim w=88.13u l=63u
xcout5 VOUT VSS cap_cmim w=88.13u l=63u
xcout6 VOUT VSS cap_cmim w=88.13u l=63u
xcout7 VOUT VSS cap_cmim w=88.13u l=63u
xcout8 VOUT VSS cap_cmim w=88.13u l=63u
xcout9 VOUT VSS cap_cmim w=88.13u l=63u
xcout10 VOUT VSS cap_cmim w=88.13u l=63u
xcout11 VOUT VSS cap_cmim w=88.13u l=63u
xcout12 VOUT VSS cap_cmim w=88.13u l=63u
xcout13 VOUT VSS cap_cmim w=88.13u l=63u
xcout14 VOUT VSS cap_cmim w=88.13u l=63u
xcout15 VOUT VSS cap_cmim w=88.13u l=63u
xcout16 VOUT VSS cap_cmim w=88.13u l=63u
xcout17 VOUT VSS cap_cmim w=88.13u l=63u
xcout18 VOUT VSS cap_cmim w=88.13u l=63u
xcout19 VOUT VSS cap_cmim w=88.13u l=63u
xcout20 VOUT VSS cap_cmim w=88.13u l=63u
xcout21 VOUT VSS cap_cmim w=88.13u l=63u
xcout22 VOUT VSS cap_cmim w=88.13u l=63u
xcout23 VOUT VSS cap_cmim w=88.13u l=63u
xcout24 VOUT VSS cap_cmim w=88.13u l=63u
.ends rapldo
