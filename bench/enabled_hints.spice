* operating-point hints for the enabled regulator
* Without them the operating points at slow_cold fall back to ngspice's transient
* operating point. The stability bench still falls back at 0.1 and 0.3 mA there.
.nodeset v(vout)=1.2 v(xdut.xcore.nbias)=0.7 v(xdut.xcore.gate)={vdd-1.0} v(xdut.xcore.xout.vout_tap)={vdd-1.0}
.nodeset v(xdut.xcore.xbias.pgate)={vdd-1.3} v(xdut.xcore.xota.mirror)={vdd-1.4} v(xdut.xcore.xota.tail)=0.35
