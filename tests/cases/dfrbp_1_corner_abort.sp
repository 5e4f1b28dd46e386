* sg13g2_dfrbp_1 clock to Q under trapezoidal integration, aborting at the clock's last corner
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

* The second clock ramp is 744.5 steps of 1.6 ps long, so its end corner lands about 2e-22 s after a
* time point and ngspice aborts there with "timestep too small". Shifting every edge by 3 ps or 6 ps
* moves the ramp's start with its end and aborts at the same place; a 10 % shorter step runs.
.param vdd=1.2 tramp=1.1912e-09 tfix=1.66667e-10 cl=1e-15
.param e0=1.0317e-10 e1=5.6984e-10 e2=1.0365e-09 e3=2.7e-09 e4=3e-09 e5=3.4517e-09
.param tstep=1.6e-12 tstop=4.9429e-09

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* inputs, edge k starts at ek
vin_clk CLK 0 pwl(0 0
+ {e2} 0
+ {e2+tramp} {vdd}
+ {e3} {vdd}
+ {e3+tfix} 0
+ {e5} 0
+ {e5+tramp} {vdd}
+ )
vin_d D 0 pwl(0 0
+ {e1} 0
+ {e1+tfix} {vdd}
+ {e4} {vdd}
+ {e4+tfix} 0
+ )
vin_reset_b RESET_B 0 pwl(0 0
+ {e0} 0
+ {e0+tfix} {vdd}
+ )

* cell and load
xdut Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
cload Q 0 {cl}
.end
