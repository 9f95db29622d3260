* rapldo core
.subckt rapldo_core VIN VSS EN FAST VREF FB VOUT
xenable VIN VSS EN ENI ENB enable
xfast VIN VSS FAST FASTI FASTB enable
xbias VIN VSS ENI ENB NBIAS READY bias
xota VIN VSS FB VREF NBIAS GATE FASTI ota
xout VIN VSS GATE VOUT ENI ENB NBIAS READY FASTI FASTB output_stage
xlimit VIN VSS GATE VREF NBIAS current_limit
.ends rapldo_core
