* inverter whose model library is not on the source path
.lib no_such_cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vvdd VDD 0 1.2
vvss VSS 0 0
vin A 0 pwl(0 0 1n 0 1.1n 1.2)
xdut Y A VDD VSS sg13g2_inv_1
cload Y 0 10f
.end
