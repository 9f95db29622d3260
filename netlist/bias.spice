* bias generator

.subckt bias VIN VSS EN ENB NBIAS READY

* NMOS pair, 1 to 4
XMN1 NBIAS NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ unit diode of every mirror
XMN2A PGATE NBIAS SRC VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ four units, same as the diode
XMN2B PGATE NBIAS SRC VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2C PGATE NBIAS SRC VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2D PGATE NBIAS SRC VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Rb, seven 7 um segments of the rppd array that Rz shares
XRB1 SRC RB1 VSS rppd w=1u l=7u b=0   $ 13.2 kOhm in all, sets 5 uA at typical
XRB2 RB1 RB2 VSS rppd w=1u l=7u b=0
XRB3 RB2 RB3 VSS rppd w=1u l=7u b=0
XRB4 RB3 RB4 VSS rppd w=1u l=7u b=0
XRB5 RB4 RB5 VSS rppd w=1u l=7u b=0
XRB6 RB5 RB6 VSS rppd w=1u l=7u b=0
XRB7 RB6 VSS VSS rppd w=1u l=7u b=0

* PMOS mirror
XMP1 PGATE PGATE VIN VIN sg13_hv_pmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ long L for matching and output resistance
XMP2 NBIAS PGATE VIN VIN sg13_hv_pmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ long L for matching and output resistance

* start-up leg
XMPSW STARTSUP ENB VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ cuts the leg when disabled
XMPDROP DROP DROP STARTSUP VIN sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ one threshold off the weak device
XMPWEAK KICK NBIAS DROP VIN sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ weak pull-up, sets the leg current
XMNSENSE KICK NBIAS VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ outruns the pull-up once the bias runs
XMSTART PGATE KICK NBIAS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ kick from the mirror gate into NBIAS

* shutdown switches
XMNOFF NBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds every mirror off
XMPOFF PGATE EN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds the PMOS mirror off
XMNKOFF KICK ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds the kick device off

* bias-ready detector
* At fast_hot the bias runs from about 1.3 V, long before the OTA has the headroom to hold the gate, so the
* unit's path also needs PGATE to clear a long NMOS. READY then comes up at 1.95 to 2.24 V of VIN over the corners.
XMNHEADROOM READYB PGATE READYLEG VSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, needs PGATE well above its threshold to outrun the pull-up
XMNREADY READYLEG NBIAS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ unit of the bias mirror
XMPREADY READYB PGATE VIN VIN sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ a fifteenth of the bias PMOS once the bias runs, on while PGATE floats low on a supply ramp
XMPREADYOFF READYB EN VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds READYB high while disabled, where PGATE sits at VIN
* Nothing drives READYB while VIN ramps before the bias runs, so it couples to VIN instead of lagging at 0 V.
XCREADY READYB VIN cap_cmim w=7u l=7u   $ 74 fF, several times the node's capacitance to VSS

* ready buffer
XMPREADYINV READY READYB VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ small, drives one pull-up gate
XMNREADYINV READY READYB VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ long, bounds the current through the buffer while READYB falls slowly

XCHOLD READY VSS cap_cmim w=16u l=16u   $ 384 fF, keeps READY near 0 V against the hold's gate capacitance to VIN on a fast ramp
.ends bias
