* rapldo core
.subckt rapldo_core VIN VSS EN VREF FB VOUT
xenable VIN VSS EN ENI ENB enable
xbias VIN VSS ENI ENB NBIAS READY bias
xota VIN VSS FB VREF NBIAS GATE ota
xout VIN VSS GATE VOUT ENI ENB NBIAS READY output_stage
xlimit VIN VSS GATE VREF NBIAS current_limit
.ends rapldo_core
