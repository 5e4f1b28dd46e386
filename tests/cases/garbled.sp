* garbled netlist: an unclosed subcircuit and a source with its list cut short
vin a 0 pwl(0 0 1n 0 1.1n 1
r1 a b 1k
.subckt half a b
c1 b 0 1p
.end
