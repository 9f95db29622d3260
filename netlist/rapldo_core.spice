* rapldo core
.subckt rapldo_core VIN VSS EN VREF FB VOUT
xbias VIN VSS EN ENB NBIAS READY bias
xota VIN VSS FB VREF NBIAS GATE ota
xout VIN VSS GATE VOUT EN ENB NBIAS READY output_stage
.ends rapldo_core
