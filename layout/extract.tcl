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
# A coupling capacitor under 3 fF between two nets other than VSS moves to VSS at both ends, so
# each net keeps its whole capacitance. Of 1,874 capacitors about 1,350 are such, 4 % of the
# total; they took a fifth of the array bench's ngspice time and moved none of its figures.
set lump 3.0
proc femto {text} {
    if {![regexp {^([0-9.eE+-]+)([afpnu]?)$} $text - value unit]} { error "capacitance $text" }
    return [expr {$value * [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 {} 1e15} $unit]}]
}
set body {}
set ground [dict create]
set header 0
foreach line $lines {
    if {[string match ".subckt ciera_array_flat*" $line]} { set header 1; continue }
    if {$header && [string match "+*" $line]} continue
    set header 0
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - a b value]} {
        set c [femto $value]
        if {$c < $lump && $a ne "VSS" && $b ne "VSS"} {
            foreach net [list $a $b] {
                set sum [expr {[dict exists $ground $net] ? [dict get $ground $net] : 0.0}]
                dict set ground $net [expr {$sum + $c}]
            }
            continue
        }
    }
    # A merged transistor keeps one mismatch draw for all its fingers. The kit scales that draw by
    # 1/sqrt(l*w*mult), so mult must carry the finger count, or the draw is that of one finger.
    if {[regexp {^X\S*\s.*\ssky130_fd_pr__[np]fet_\S+\s.*\sM=(\d+)} $line - fingers]} {
        append line " mult=$fingers"
    }
    if {[string match ".ends*" $line]} {
        set k 0
        dict for {net c} $ground { lappend body [format "CL%d %s VSS %.4ff" [incr k] $net $c] }
        set line ".ends ciera_array"
    }
    lappend body $line
}
set handle [open ciera_array.spice w]
puts $handle "* ciera_array: extracted from the drawn layout, capacitance only, parallel fingers merged,"
puts $handle "* coupling under $lump fF taken to VSS (written by layout/extract.tcl)"
puts $handle ".subckt ciera_array $ports"
puts $handle [join $body "\n"]
close $handle
quit -noprompt
