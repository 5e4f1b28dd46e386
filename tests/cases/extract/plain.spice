* a buffer with a two-finger output stage, written for the extraction check's tests
.subckt cell_buf Y A VDD VSS
XN0 an A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP0 an A VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
XN1 Y an VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1
XP1 Y an VDD VDD sg13_lv_pmos w=2.24u l=130.00n ng=2 m=1
.ends
