# Clock and held inputs of the mapped design. paths.tcl sets clock_slew, latch_port and latch_level
# (the port that keeps the latch open and the level that does it) and gated (1 with the clock gate).

create_clock -name clk -period 20 [get_ports clk]

# An ideal clock reaches the registers with no slew and leaves the clock gate off every path.
set_propagated_clock [all_clocks]
set_input_transition $clock_slew [get_ports clk]
set_input_transition $clock_slew [get_ports {din rst_n}]
set_input_delay 0 -clock clk [get_ports din]

# A latch whose enable is a constant in the RTL is removed by Yosys, so a port holds it open.
set_case_analysis 1 [get_ports rst_n]
if {$latch_port ne ""} {
  set_input_transition $clock_slew [get_ports $latch_port]
  set_case_analysis $latch_level [get_ports $latch_port]
}
if {$gated} {
  set_input_transition $clock_slew [get_ports {gdin gate_en}]
  set_input_delay 0 -clock clk [get_ports gdin]
  set_case_analysis 1 [get_ports gate_en]
}
