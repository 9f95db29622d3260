* rapldo core
.subckt rapldo_core VIN VSS EN VREF FB VOUT
xbias VIN VSS EN ENB NBIAS bias
xota VIN VSS FB VREF NBIAS GATE ota
xout VIN VSS GATE VOUT EN ENB NBIAS output_stage
.ends rapldo_core
