* output current limit
.subckt current_limit VIN VSS GATE VREF NBIAS

* sense device, one finger of the pass device's width
XMSENSE SENSE GATE VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1/400 of the pass device

* sense resistor, twelve 7 um rppd segments
XRS1 SENSE RS1 VSS rppd w=1u l=7u b=0   $ 22.6 kOhm, VREF across it at about 22 mA of load
XRS2 RS1 RS2 VSS rppd w=1u l=7u b=0
XRS3 RS2 RS3 VSS rppd w=1u l=7u b=0
XRS4 RS3 RS4 VSS rppd w=1u l=7u b=0
XRS5 RS4 RS5 VSS rppd w=1u l=7u b=0
XRS6 RS5 RS6 VSS rppd w=1u l=7u b=0
XRS7 RS6 RS7 VSS rppd w=1u l=7u b=0
XRS8 RS7 RS8 VSS rppd w=1u l=7u b=0
XRS9 RS8 RS9 VSS rppd w=1u l=7u b=0
XRS10 RS9 RS10 VSS rppd w=1u l=7u b=0
XRS11 RS10 RS11 VSS rppd w=1u l=7u b=0
XRS12 RS11 VSS VSS rppd w=1u l=7u b=0

* comparator, sense voltage against VREF
XMCMPS LIMIT SENSE LTAIL VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCMPR VIN VREF LTAIL VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLTAIL LTAIL NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ unit of the bias mirror

* gate pull-up, sixteen times the comparator's sense side
XMLDIODE LIMIT LIMIT VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ short, keeps LIMIT light so that it slews fast at a short
XMLOUT GATE LIMIT VIN VIN sg13_hv_pmos w=16u l=0.5u ng=2 as=2.72p ad=4.08p ps=19.36u pd=26.72u   $ four times the OTA tail, so it holds the gate against the fully switched OTA

.ends current_limit
