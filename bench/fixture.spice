* rapldo bench fixture
.include netlist/rapldo.spice

* FAST low unless a row sets it
.param fast=0

* supply, reference, enable and FAST sources
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k
renable enable en 1k
rfast fastsource fast 1k

* regulator
xdut vin 0 en fast vref fb vout rapldo
