* operating-point hints for the enabled regulator
* Without them the operating points at slow_cold fall back to ngspice's transient operating point. Only nets of
* the core's own level are hinted, because they keep their names in the extracted netlist.
.nodeset v(vout)=1.2 v(xdut.xcore.nbias)=0.7 v(xdut.xcore.gate)={vdd-1.0}
