* enable buffer
.subckt enable VIN VSS EN ENI ENB

* first stage, long devices
* EN may sit at 0.3 or 0.7 of VIN, so both devices conduct at once. Long channels keep that current under 1 uA.
XMPIN ENIB EN VIN VIN sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ weak, puts the threshold near 0.4 VIN
XMNIN ENIB EN VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, bounds the current with EN at 0.3 VIN

* full-rail enable and its complement
XMPENI ENI ENIB VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives the pull-up and switch gates
XMNENI ENI ENIB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPENB ENB ENI VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives the NMOS switches and the pull-down
XMNENB ENB ENI VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends enable
