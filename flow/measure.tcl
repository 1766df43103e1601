# Routed sequencer at one corner: slack, electrical limits, antennas, the CLK net
# Run as: openroad -exit -no_init -threads 1 flow/measure.tcl, with MEASURE_ODB, MEASURE_SPEF,
# MEASURE_SDC and MEASURE_LIB set.

foreach name {MEASURE_ODB MEASURE_SPEF MEASURE_SDC MEASURE_LIB} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts "measure: $name is not set or names no file"
    exit 1
  }
}

proc captured { script } {
  sta::redirect_string_begin
  set failed [catch { uplevel 1 $script } message]
  set text [sta::redirect_string_end]
  if { $failed } {
    error $message
  }
  return $text
}

read_liberty $::env(MEASURE_LIB)
read_db $::env(MEASURE_ODB)
read_sdc $::env(MEASURE_SDC)
read_spef $::env(MEASURE_SPEF)
set_propagated_clock [all_clocks]

# Every loaded driver annotated
# A tie cell's unused output has a net with no load, which the extraction skips.
set annotation [captured { report_parasitic_annotation -report_unannotated }]
puts $annotation
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> listed]
     || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial] } {
  puts "measure: unreadable parasitic annotation report"
  exit 1
}
set unannotated $partial
set pins [regexp -all -inline -line {^ (\S+)$} $annotation]
if { [llength $pins] / 2 != $listed + $partial } {
  puts "measure: the annotation report lists [expr { [llength $pins] / 2 }] pins, not [expr { $listed + $partial }]"
  exit 1
}
foreach {line pin} [lrange $pins 0 [expr { 2 * $listed - 1 }]] {
  set object [get_pins -quiet $pin]
  if { $object eq "" } {
    set object [get_ports -quiet $pin]
  }
  if { $object eq "" } {
    incr unannotated
    continue
  }
  set net [get_nets -quiet -of_objects $object]
  if { $net eq "" || $net eq "NULL" } {
    continue
  }
  set others [expr { [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] - 1 }]
  if { $others > 0 } {
    incr unannotated
  }
}
puts "unannotated_drivers = $unannotated"

# Timing checks that the constraints leave out
set setup_check [captured { check_setup -verbose }]
puts $setup_check
set unchecked 0
foreach line [split $setup_check "\n"] {
  if { [regexp {^Warning: There (?:is|are) (\d+) } $line -> count] } {
    incr unchecked $count
  } elseif { [string match "Warning*" $line] } {
    incr unchecked
  }
}
puts "setup_check_warnings = $unchecked"

# Slack with the derates of the SDC
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Electrical limits
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"


# Antennas
puts "antenna_nets = [check_antennas]"

# CLK port net
# Only the clock gate may load CLK, because anything else on it toggles in power-down.
set block [ord::get_db_block]
set clk_net [[$block findBTerm clk] getNet]
set foreign 0
foreach iterm [$clk_net getITerms] {
  set inst [$iterm getInst]
  set master [[$inst getMaster] getName]
  puts "clk load: [$inst getName] ($master) [[$iterm getMTerm] getName]"
  if { [$inst getName] ne "clock_gate" || ![string match "sky130_fd_sc_hd__or2_*" $master] } {
    incr foreign
  }
}
puts "clk_loads = [llength [$clk_net getITerms]]"
puts "clk_foreign_loads = $foreign"
