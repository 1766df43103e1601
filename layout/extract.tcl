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
ext2spice merge none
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
# a SPICE number with Magic's suffixes
proc number {text} {
    if {![regexp {^([0-9.eE+-]+)([kmunpf]?)$} $text - value unit]} { error "number $text" }
    return [expr {$value * [dict get {k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 {} 1.0} $unit]}]
}
proc femto {text} {
    if {![regexp {^([0-9.eE+-]+)([afpnu]?)$} $text - value unit]} { error "capacitance $text" }
    return [expr {$value * [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 {} 1e15} $unit]}]
}
set body {}
set ground [dict create]
set fets [dict create]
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
    # Fingers are merged here, not by Magic. Magic writes a transistor whose drain and source are one
    # node (a dummy, a varactor) with the whole node's junction area on its first finger and none on
    # the others, and its own merge repeated the first finger's area on every finger it merged.
    if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} $line - d g s b model params]} {
        set p [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $params] { dict set p $key [number $value] }
        # the drain and source in a fixed order, with their areas
        if {[string compare $d $s] > 0} {
            lassign [list $s $d] d s
            lassign [list [dict get $p as] [dict get $p ps] [dict get $p ad] [dict get $p pd]] ad pd as ps
        } else {
            lassign [list [dict get $p ad] [dict get $p pd] [dict get $p as] [dict get $p ps]] ad pd as ps
        }
        set key [list $d $g $s $b $model [dict get $p w] [dict get $p l]]
        if {![dict exists $fets $key]} { dict set fets $key {0 0.0 0.0 0.0 0.0} }
        lassign [dict get $fets $key] n sad spd sas sps
        dict set fets $key [list [incr n] [expr {$sad + $ad}] [expr {$spd + $pd}] [expr {$sas + $as}] [expr {$sps + $ps}]]
        continue
    }
    if {[string match ".ends*" $line]} {
        # Each merged transistor carries its fingers' mean areas, so that M fingers sum to the drawn
        # total, and mult the finger count: the kit scales a transistor's mismatch draw by
        # 1/sqrt(l*w*mult), so without it a merged transistor draws the mismatch of one finger.
        set k 0
        dict for {key sums} $fets {
            lassign $key d g s b model w l
            lassign $sums n ad pd as ps
            set mean [lmap v [list $ad $pd $as $ps] { format %.6g [expr {$v / $n}] }]
            lappend body [format "XM%d %s %s %s %s %s ad=%s pd=%s as=%s ps=%s w=%s l=%s M=%d mult=%d" \
                [incr k] $d $g $s $b $model {*}$mean [format %.6g $w] [format %.6g $l] $n $n]
        }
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
