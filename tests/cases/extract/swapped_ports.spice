* cell_buf as an extraction writes it: each finger of the output stage a device of its own
.subckt cell_buf A Y VDD VSS
X0 VSS A an VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X1 an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X2 Y an VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X3 VSS an Y VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X4 Y an VDD VDD sg13_lv_pmos ad=0.2156p pd=1.505u as=0.3808p
+ ps=2.92u w=1.12u l=0.13u pre_layout=0
X5 VDD AN Y VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
Cw0 A VSS 1.2e-16
Cw1 an Y 3.3e-16
.ends cell_buf
