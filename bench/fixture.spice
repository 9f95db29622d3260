* rapldo bench fixture
.include netlist/rapldo.spice

* supply, reference and enable sources
rsupply supply vin 1
vreference reference 0 1.2
rreference reference vref 10k
renable enable en 1k

* regulator
xdut vin 0 en vref fb vout rapldo
