* rapldo with output capacitor
.subckt rapldo VIN VSS EN FAST VREF FB VOUT
xcore VIN VSS EN FAST VREF FB VOUT rapldo_core

* output capacitor, 200 pF in four plates outside the core
xcout1 VOUT VSS cap_cmim w=182.6u l=182.6u
xcout2 VOUT VSS cap_cmim w=182.6u l=182.6u
xcout3 VOUT VSS cap_cmim w=182.6u l=182.6u
xcout4 VOUT VSS cap_cmim w=182.6u l=182.6u
.ends rapldo
