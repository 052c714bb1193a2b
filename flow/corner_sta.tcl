# One corner's static timing of the routed lna_ctrl, by OpenROAD's own STA
# (OpenSTA), for flow/ctrl_flow.sh. The flow's final report gives the worst
# slack over both corners at once; this session loads one corner's Liberty
# only, so its worst slacks are that corner's.
#
# Inputs (environment): CTRL_STA_CORNER (a name for the printout),
# CTRL_STA_LIB (that corner's Liberty), CTRL_STA_ODB (6_final.odb),
# CTRL_STA_SPEF (the flow's extracted 6_final.spef), CTRL_STA_SDC (the
# committed constraints), CTRL_STA_REPORT (a file for the worst paths).
# Prints "ctrl_sta CORNER setup_ns X" and "ctrl_sta CORNER hold_ns X": the
# worst slack over all paths, max delay (setup, recovery, the asynchronous
# inputs' max delay, output delays) and min delay (hold, removal).

foreach var {CTRL_STA_CORNER CTRL_STA_LIB CTRL_STA_ODB CTRL_STA_SPEF CTRL_STA_SDC CTRL_STA_REPORT} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    puts "ctrl_sta error: $var is not set"
    exit 1
  }
}
foreach var {CTRL_STA_LIB CTRL_STA_ODB CTRL_STA_SPEF CTRL_STA_SDC} {
  if { ![file readable $::env($var)] } {
    puts "ctrl_sta error: $var = $::env($var) cannot be read"
    exit 1
  }
}
set corner $::env(CTRL_STA_CORNER)

read_liberty $::env(CTRL_STA_LIB)
read_db $::env(CTRL_STA_ODB)
read_spef $::env(CTRL_STA_SPEF)
read_sdc $::env(CTRL_STA_SDC)
# The tree is built: clocks propagated, as in the flow's final report.
set_propagated_clock [all_clocks]
# The 5 % derate of the constraints, set again here so that these figures
# carry it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every net that drives a load must carry the extracted parasitics. The
# tree builder's dummy loads (clkload*) balance the tree with an output that
# drives no net; such a driver has nothing to annotate.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> count] } {
  puts "ctrl_sta error: report_parasitic_annotation gave no count"
  exit 1
}
set unannotated {}
foreach line [split $annotation "\n"] {
  if { ![regexp {^\s+(\S+)$} $line -> pin_name] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $pin_name]]
  if { $net eq "NULL" || [llength $net] == 0 } {
    continue
  }
  if { [llength [get_pins -of_objects $net]] > 1 } {
    lappend unannotated $pin_name
  }
}
if { [llength $unannotated] != 0 } {
  puts "ctrl_sta error: drivers without parasitics: $unannotated"
  exit 1
}
set partial 0
regexp {Found (\d+) partially unannotated drivers} $annotation -> partial
if { $partial != 0 } {
  puts "ctrl_sta error: $partial drivers partly without parasitics"
  exit 1
}

# The constraints must reach every endpoint: no unclocked register, no
# port without a delay, no unconstrained endpoint, no combinational loop.
sta::with_output_to_variable setup_check { check_setup -verbose }
if { [string trim $setup_check] ne "" } {
  puts "ctrl_sta error: check_setup reports:\n$setup_check"
  exit 1
}

# Worst slack over all paths of this corner, in ns (the Liberty's unit).
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach {kind value} [list setup $setup hold $hold] {
  # No constrained path leaves the slack infinite: that is a failure.
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts "ctrl_sta error: no finite $kind slack at $corner ($value)"
    exit 1
  }
}

set rpt $::env(CTRL_STA_REPORT)
report_checks -path_delay max -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 4 > $rpt
report_checks -path_delay min -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 4 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt

puts [format "ctrl_sta %s setup_ns %.4f" $corner $setup]
puts [format "ctrl_sta %s hold_ns %.4f" $corner $hold]
