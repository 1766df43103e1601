# Capacitance-only extraction of the drawn array, parallel fingers merged
set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set schematic [file normalize ip/ciera_array.sp]
cd $out

load ciera_array
select top cell
flatten ciera_array_flat
load ciera_array_flat
extract no resistance
extract all

ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice extresist off
ext2spice merge aggressive
ext2spice subcircuit top on
ext2spice -o ciera_array_flat.spice ciera_array_flat

# The schematic's name and port order, so that a bench can take either netlist.
set handle [open $schematic]
set text [read $handle]
close $handle
regexp {\.subckt\s+ciera_array\s+((?:[^\n]|\n\+)*)} $text - ports
set ports [string map {"\n+" " "} $ports]

set handle [open ciera_array_flat.spice]
set lines [split [read $handle] "\n"]
close $handle
set body {}
set header 0
foreach line $lines {
    if {[string match ".subckt ciera_array_flat*" $line]} { set header 1; continue }
    if {$header && [string match "+*" $line]} continue
    set header 0
    if {[string match ".ends*" $line]} { set line ".ends ciera_array" }
    lappend body $line
}
set handle [open ciera_array.spice w]
puts $handle "* ciera_array: extracted from the drawn layout, capacitance only, parallel fingers merged"
puts $handle ".subckt ciera_array $ports"
puts $handle [join $body "\n"]
close $handle
quit -noprompt
