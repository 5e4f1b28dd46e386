# Arrivals along the mapped design's paths and the capacitance of every net, for oltherm check paths.
# The caller sets lib, netlist, top, sdc, spef, sdf_in, sdf_out, clock_slew, latch_port, latch_level,
# gated and paths (name and RTL nets of each), then sources this file. An empty spef or
# sdf_in reads none.

read_liberty $lib
read_verilog $netlist
link_design $top
read_sdc $sdc
if {$spef ne ""} {
  read_spef $spef
}
if {$sdf_in ne ""} {
  read_sdf $sdf_in
}

# rising and falling data to the load pin of each path's last net
foreach path $paths {
  lassign $path name nets
  set end [get_pins -of_objects [get_nets [lindex $nets end]] -filter "direction==input"]
  if {[llength $end] != 1} {
    error "path $name: [llength $end] load pins on [lindex $nets end]"
  }
  set through {}
  foreach net $nets {
    lappend through -through [get_nets $net]
  }
  foreach edge {rise fall} {
    puts "oltherm path $name $edge [get_full_name $end]"
    report_checks -unconstrained {*}$through -${edge}_to $end \
      -format full_clock_expanded -fields {slew cap input_pins} -digits 5
  }
}

# every net, the wired ones among them
set names {}
foreach net [get_nets *] {
  lappend names [get_full_name $net]
}
foreach net [lsort $names] {
  puts "oltherm net $net"
  report_net -digits 6 $net
}

if {$sdf_out ne ""} {
  write_sdf -digits 5 $sdf_out
}
puts "oltherm end"
