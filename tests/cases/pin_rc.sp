* CLK of sg13g2_dfrbp_1 charged through a resistor from a step, for a second estimate of its capacitance
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.option method=gear
.param vdd=1.2 rdrive=20k tstep=0.10317n
.temp 25

vvdd VDD 0 {vdd}
vvss VSS 0 0
vd D 0 0
vrst RESET_B 0 {vdd}
vstep drive 0 pwl(0 0 {tstep} 0 {tstep+1p} {vdd} 5.10317n {vdd} 5.10417n 0)
rdrive drive CLK {rdrive}
xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1

.control
tran 0.5p 10n
meas tran t50_rise trig v(drive) val=0.6 rise=1 targ v(CLK) val=0.6 rise=1
meas tran t50_fall trig v(drive) val=0.6 fall=1 targ v(CLK) val=0.6 fall=1
meas tran q_rise integ i(vstep) from=0.1n to=5.1n
meas tran q_fall integ i(vstep) from=5.1n to=10n
.endc
.end
