# Routed DWA logic: timing at the slow and fast corners with a 5% derate, antenna and open nets
set results $::env(DWA_RESULTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint must be timed
set unconstrained 0
foreach path [find_timing_paths -unconstrained -path_delay max -group_path_count 1000] {
  if {[get_property $path slack] eq "INF"} {
    puts "unconstrained endpoint [get_full_name [get_property $path pin]]"
    incr unconstrained
  }
}
puts "unconstrained_endpoints $unconstrained"

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -fields {slew cap input_pins} -digits 3
  report_checks -corner $corner -path_delay min -fields {slew cap input_pins} -digits 3
  foreach {delay check} {max setup min hold} {
    set worst ""
    set count 0
    foreach path [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1000] {
      set slack [get_property $path slack]
      incr count
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    puts "slack $corner $check $worst paths $count"
  }
}

# antenna
set antenna_nets [check_antennas]
puts "antenna_nets $antenna_nets"

# open nets: a signal net with two or more pins and no routed wire
set block [ord::get_db_block]
set open_nets 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "open net [$net getName]"
    incr open_nets
  }
}
puts "open_nets $open_nets"
