* RC low pass driven by a 0.1 ns ramp, a deck without kit models
vin a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 1p
.end
