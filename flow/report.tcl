# Figures of the routed logic for the flow bench
set figures $::env(REPORTS_DIR)/wurtap_figures.rpt
set results $::env(RESULTS_DIR)

# Liberty at the flow's corners and at typical
define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(LIB_FILES) { read_liberty -corner typical $lib }

# The extracted design
# The SPEF is read again after the SDC, since a load set after it is timed wrongly until then.
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(WURTAP_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set antenna_nets [check_antennas]

sta::redirect_file_begin $figures

foreach corner {slow fast} {
  sta::report_line "Setup at $corner"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4
  sta::report_line "Hold at $corner"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4
}

sta::report_line "Unconstrained endpoints"
check_setup -unconstrained_endpoints -verbose

sta::report_line "Power at typical, vectorless"
report_power -scene typical -digits 6

sta::redirect_file_end

# Activity of the routed netlist while it tracks in lock, from flow/activity_tb.sv. Antenna diodes
# are left out of the netlist that is simulated, and they draw no power.
read_vcd -scope activity_tb/dut $::env(WURTAP_VCD)
sta::redirect_string_begin
report_activity_annotation -report_unannotated
set unannotated 0
foreach line [split [sta::redirect_string_end] "\n"] {
  if {[regexp {^ \S+/(\S+)$} $line -> pin] && $pin ne "DIODE"} {
    incr unannotated
  }
}

sta::redirect_file_append_begin $figures
sta::report_line "Power at typical, simulated"
report_activity_annotation
sta::report_line "Unannotated pins other than antenna diodes: $unannotated"
report_power -scene typical -digits 6

# Power by clock domain. A cell belongs to a clock's domain when that clock reaches one of its
# inputs through the clock network, which takes in the tree's buffers and inverters, CTS's dummy
# loads, the clock gates and every flop and latch on that clock. Cells that no clock reaches
# (the combinational logic and the port buffers) are unclocked.
proc add_power {sums values} {
  set result {}
  foreach sum $sums value $values {
    lappend result [expr {$sum + $value}]
  }
  return $result
}

set scene [sta::find_scene typical]
set domains {}
foreach clock [all_clocks] {
  lappend domains [get_name $clock]
}
lappend domains unclocked
foreach domain $domains {
  set domain_power($domain) {0.0 0.0 0.0 0.0}
}
foreach instance [get_cells *] {
  set clocks {}
  foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
    foreach clock [get_property $pin clocks] {
      lappend clocks [get_name $clock]
    }
  }
  set clocks [lsort -unique $clocks]
  if {[llength $clocks] > 1} {
    error "[get_full_name $instance] is reached by clocks $clocks"
  } elseif {$clocks eq {}} {
    set domain unclocked
  } else {
    set domain $clocks
  }
  if {![info exists domain_power($domain)]} {
    error "[get_full_name $instance] is on clock $domain, which has no domain row"
  }
  set domain_power($domain) [add_power $domain_power($domain) [sta::instance_power $instance $scene]]
}
sta::report_line "Power by clock domain at typical, simulated"
sta::report_line [format "%-12s %14s %14s %14s %14s" Domain Internal Switching Leakage Total]
set total {0.0 0.0 0.0 0.0}
foreach domain $domains {
  sta::report_line [format "%-12s %14.6e %14.6e %14.6e %14.6e" $domain {*}$domain_power($domain)]
  set total [add_power $total $domain_power($domain)]
}
sta::report_line [format "%-12s %14.6e %14.6e %14.6e %14.6e" Total {*}$total]

# Standard cells, with fill, tap and decap cells left out
set cells 0
set area 0.0
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[string match *__fill_* [$master getName]] || [string match *__decap_* [$master getName]]
      || [string match *__tapvpwrvgnd_* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
sta::report_line "Antenna violations: $antenna_nets"
sta::report_line "Standard cells: $cells"
sta::report_line [format "Standard cell area: %.1f um^2" $area]
sta::report_line [format "Core area: %.1f um^2" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
sta::report_line "End of figures"

sta::redirect_file_end

# Worst paths for the record
sta::redirect_file_begin $::env(REPORTS_DIR)/wurtap_paths.rpt
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -fields {slew cap fanout} -digits 3
  report_checks -scenes $corner -path_delay min -fields {slew cap fanout} -digits 3
}
sta::redirect_file_end
