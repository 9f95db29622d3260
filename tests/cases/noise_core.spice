* core netlist for the noise tests
.subckt rapldo_core VIN VSS EN FAST VREF FB VOUT
X1 gate VREF xota_tail VSS sg13_hv_nmos w=8u l=2u
X2 xota_mirror xota_mirror VIN VIN sg13_hv_pmos w=10u l=2u
X3 VIN VREF xlimit_ltail VSS sg13_hv_nmos w=4u l=1u
.ends rapldo_core
