# ciera_array: four LC cores around the coupling ring, from the kit's device generators

set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
drc off

set scale 200.0
set staged 0
proc grid {v} { return [format %.3fum [expr {round($v * $::scale) / $::scale}]] }
proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}
proc centred {layer x y w h} { rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}] }

# single vias with the pads that Magic's rules ask for
proc via1 {x y} { centred m1 $x $y 0.26 0.32; centred m2 $x $y 0.26 0.32; centred via1 $x $y 0.26 0.26 }
proc via2 {x y} { centred m2 $x $y 0.28 0.38; centred m3 $x $y 0.34 0.34; centred via2 $x $y 0.28 0.28 }
proc via3 {x y} { centred m3 $x $y 0.32 0.38; centred m4 $x $y 0.34 0.34; centred via3 $x $y 0.32 0.32 }
proc via4 {x y} { centred m4 $x $y 1.3 1.3; centred m5 $x $y 1.6 1.6; centred via4 $x $y 1.18 1.18 }

# Every metal from one layer up to another over a rectangle, with a via array between each
# pair. Magic cuts a via area into as many cuts as fit.
set metals {m1 m2 m3 m4 m5}
set cuts {via1 via2 via3 via4}
proc stack {x1 y1 x2 y2 from to} {
    set lo [lsearch $::metals $from]
    set hi [lsearch $::metals $to]
    for {set i $lo} {$i <= $hi} {incr i} { rect [lindex $::metals $i] $x1 $y1 $x2 $y2 }
    for {set i $lo} {$i < $hi} {incr i} {
        set inset [expr {$i == 3 ? 0.25 : 0.06}]
        rect [lindex $::cuts $i] [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}
proc cstack {x y w h from to} { stack [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}] $from $to }

# ---------------------------------------------------------------------------
# generated devices

proc kind {type} {
    if {[string match *cap_mim* $type]} { return mim }
    if {[string match *res_* $type]} { return res }
    return mos
}

proc generate {item} {
    lassign $item name type params nets flip
    # generated apart, because Magic refuses two equal cells on one spot
    incr ::staged
    box [grid [expr {-4000.0 - 100 * $::staged}]] 0 [grid [expr {-4000.0 - 100 * $::staged}]] 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    switch $flip {
        1 { sideways }
        turn { clockwise 90 }
    }
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / $::scale}] [expr {($y2 - $y1) / $::scale}]]
}

proc put {name cx cy w h} {
    select cell $name
    move to [grid [expr {$cx - $w / 2}]] [grid [expr {$cy - $h / 2}]]
}

# places one device centred on (x, y)
proc device {name type params x y {flip 0}} {
    lassign [generate [list $name $type $params {} $flip]] w h
    put $name $x $y $w $h
    return [list $w $h]
}

# A MIM's plates from its centre and size, as the generator draws them: the top plate on
# metal 4, the bottom plate on metal 3 with its via strip on the right (left when flipped).
proc mim_top {x y w l {flip 0}} {
    set f [expr {$flip ? -1 : 1}]
    set a [expr {$x + $f * (-$w / 2 - 0.535)}]
    set b [expr {$x + $f * ($w / 2 - 0.925)}]
    return [list [expr {min($a, $b)}] [expr {$y - $l / 2 + 0.2}] [expr {max($a, $b)}] [expr {$y + $l / 2 - 0.2}]]
}
proc mim_bottom {x y w l} {
    return [list [expr {$x - $w / 2 - 0.93}] [expr {$y - $l / 2 - 0.2}] [expr {$x + $w / 2 + 0.93}] [expr {$y + $l / 2 + 0.2}]]
}
proc mim_at {name x y w l {flip 0}} {
    device $name cap_mim_m3_1 [list w $w l $l] $x $y $flip
    return [mim_top $x $y $w $l $flip]
}
proc inset {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]]
}

# ---------------------------------------------------------------------------
# rows, channels and spines of the control cell
#
# The bias, hold and bank drivers carry no tank current and are drawn as rows of generated
# devices. A terminal leaves its device on metal 2 (metal 4 for a MIM plate) straight up or
# down into the channel beside its row, where each net has one metal 3 trunk. The trunks of a
# net that reaches several channels, or is a port, meet on a metal 4 spine.

set gap 2.5
set pitch 1.0
set margin 1.5
set wide {VSS}

# Draws a device's own straps and returns its terminals as {net up|down x y layer}.
proc terminals {item cx cy} {
    lassign $item name type params nets flip
    set f [expr {$flip eq "1" ? -1 : 1}]
    set p [dict create {*}$params]
    set result {}
    switch [kind $type] {
        mim {
            set s [expr {double([dict get $p w])}]
            lassign $nets top bottom
            lappend result [list $top up [expr {$cx - $f * 0.73}] [expr {$cy + $s / 2 - 1.5}] m4]
            lappend result [list $bottom down [expr {$cx + $f * ($s / 2 + 0.67)}] [expr {$cy - $s / 2}] m4s]
        }
        res {
            set l [expr {double([dict get $p l])}]
            lassign $nets top bottom
            set y [expr {$l / 2 + 1.0}]
            if {$flip eq "turn"} {
                set ends [list [expr {$cx + $y}] $cy [expr {$cx - $y}] $cy]
            } else {
                set ends [list $cx [expr {$cy + $y}] $cx [expr {$cy - $y}]]
            }
            lassign $ends xt yt xb yb
            via1 $xt $yt
            via1 $xb $yb
            lappend result [list $top up $xt $yt m2]
            lappend result [list $bottom down $xb $yb m2]
        }
        mos {
            set w [expr {double([dict get $p w])}]
            set l [expr {double([dict get $p l])}]
            set nf [dict get $p nf]
            lassign $nets drain gate source bulk
            set pitch [expr {$l > 0.3 ? 0.79 : ($nf == 1 ? 0.44 : 0.48)}]
            set xs {}
            for {set i 0} {$i <= $nf} {incr i} {
                lappend xs [expr {$cx + $f * ($i - $nf / 2.0) * $pitch}]
            }
            set x0 [lindex $xs 0]
            set xn [lindex $xs end]
            set xd [lindex $xs [expr {$nf % 2 ? $nf : $nf - 1}]]
            set xl [expr {$x0 - $f * 0.55}]

            # source and drain straps
            if {$nf == 1} {
                via1 $x0 $cy
                via1 $xd $cy
                set ys $cy
                set yd $cy
            } else {
                set ys [expr {$cy - $w / 4}]
                set yd [expr {$cy + $w / 4}]
                rect m2 [expr {$x0 - $f * 0.13}] [expr {$ys - 0.16}] [expr {$xn + $f * 0.13}] [expr {$ys + 0.16}]
                rect m2 [expr {[lindex $xs 1] - $f * 0.13}] [expr {$yd - 0.16}] [expr {$xd + $f * 0.13}] [expr {$yd + 0.16}]
                for {set i 0} {$i <= $nf} {incr i} {
                    via1 [lindex $xs $i] [expr {$i % 2 ? $yd : $ys}]
                }
            }

            # gate bars above and below, joined on metal 2 at the left
            set yg [expr {$w / 2 + 0.30}]
            set xr [expr {$nf == 1 ? $cx + $f * 0.25 : $xn}]
            rect m1 [expr {$xl - $f * 0.13}] [expr {$cy + $w / 2 + 0.16}] $xr [expr {$cy + $w / 2 + 0.435}]
            via1 $xl [expr {$cy + $yg}]
            rect m1 [expr {$xl - $f * 0.13}] [expr {$cy - $w / 2 - 0.16}] $xr [expr {$cy - $w / 2 - 0.435}]
            if {$nf > 1} {
                via1 $xl [expr {$cy - $yg}]
                rect m2 [expr {$xl - 0.13}] [expr {$cy - $yg}] [expr {$xl + 0.13}] [expr {$cy + $yg}]
            }
            lappend result [list $drain up $xd $yd m2]
            lappend result [list $gate up $xl [expr {$cy + $yg}] m2]
            lappend result [list $source down $x0 $ys m2]
            if {$bulk ne ""} {
                set xb [expr {$xn + $f * 0.5}]
                set yb [expr {$cy + $w / 2 + 0.83}]
                via1 $xb $yb
                lappend result [list $bulk up $xb $yb m2]
            }
        }
    }
    return $result
}

proc span {nets} {
    set total 0.0
    foreach net $nets { set total [expr {$total + ($net in $::wide ? 2 : 1) * $::pitch}] }
    return $total
}

proc terminal_nets {item} {
    lassign $item name type params nets flip
    switch [kind $type] {
        mim - res { return [list [list [lindex $nets 0] up] [list [lindex $nets 1] down]] }
        mos {
            lassign $nets d g s b
            set result [list [list $d up] [list $g up] [list $s down]]
            if {$b ne ""} { lappend result [list $b up] }
            return $result
        }
    }
}

# Places the rows of the control cell from the bottom up and wires them. sides maps a net to
# its spine's column and width (default: left, 0.6 um), or to its offset from the axis. Ports
# reach the cell's top edge and the nets in bottom its bottom edge. No MIM comes within clear
# of the axis, where the axis spines run. Returns the cell's width, height, axis and spines.
proc build {rows sides ports bottom clear} {
    global gap pitch margin

    set y 0.0
    set plan {}
    set count {}
    set half 0
    foreach row $rows {
        set sizes {}
        set total [expr {-$gap}]
        set height 0
        set up_nets {}
        set down_nets {}
        foreach item $row {
            set size [generate $item]
            lappend sizes $size
            set total [expr {$total + [lindex $size 0] + $gap}]
            set height [expr {max($height, [lindex $size 1])}]
            foreach term [terminal_nets $item] {
                lassign $term net dir
                if {$dir eq "up" && $net ni $up_nets} { lappend up_nets $net }
                if {$dir eq "down" && $net ni $down_nets} { lappend down_nets $net }
            }
        }

        # MIMs keep clear of the axis; the items on each side of it move out together
        set x [expr {-$total / 2}]
        set offsets {}
        foreach size $sizes {
            set w [lindex $size 0]
            lappend offsets [expr {$x + $w / 2}]
            set x [expr {$x + $w + $gap}]
        }
        set shift_left 0.0
        set shift_right 0.0
        foreach item $row size $sizes offset $offsets {
            set w [lindex $size 0]
            if {[kind [lindex $item 1]] eq "mim" && abs($offset) < $w / 2 + $clear} {
                if {$offset < 0} {
                    set shift_left [expr {max($shift_left, $offset + $w / 2 + $clear)}]
                } else {
                    set shift_right [expr {max($shift_right, $clear - $offset + $w / 2)}]
                }
            }
        }
        set offsets [lmap offset $offsets {
            expr {$offset < -1e-6 ? $offset - $shift_left : ($offset > 1e-6 ? $offset + $shift_right : $offset)}
        }]
        foreach size $sizes offset $offsets {
            set half [expr {max($half, abs($offset) + [lindex $size 0] / 2)}]
        }

        set ydown [expr {$y + $margin}]
        set cy [expr {round(($ydown + [span $down_nets] + $margin + $height / 2) * $::scale) / $::scale}]
        set yup [expr {$cy + $height / 2 + $margin}]
        set y [expr {$yup + [span $up_nets] + $margin}]
        lappend plan [list $row $sizes $offsets $cy $ydown [lreverse $down_nets] $yup $up_nets]
        foreach net [concat $down_nets $up_nets] { dict incr count $net }
    }
    set height $y

    # spine columns
    set spine_x {}
    set widths {}
    set left 1.0
    set right 0.0
    set seen {}
    foreach net [concat [dict keys $sides] [dict keys $count]] {
        if {$net in $seen} continue
        lappend seen $net
        set n [expr {[dict exists $count $net] ? [dict get $count $net] : 0}]
        if {$n < 2 && $net ni $ports && $net ni $bottom} continue
        lassign [expr {[dict exists $sides $net] ? [dict get $sides $net] : {left 0.6}}] side w
        dict set widths $net $w
        switch $side {
            left {
                dict set spine_x $net [expr {$left + $w / 2}]
                set left [expr {$left + $w + 0.6}]
            }
            right {
                set right [expr {$right + 0.6 + $w / 2}]
                dict set spine_x $net [expr {-$right}]
                set right [expr {$right + $w / 2}]
            }
            default { dict set spine_x $net [list axis $side] }
        }
    }
    set width [expr {$left + 2.0 + 2 * $half + 2.0 + $right + 1.0}]
    set axis [expr {round(($left + 2.0 + $half) * $::scale) / $::scale}]
    dict for {net x} $spine_x {
        if {[lindex $x 0] eq "axis"} {
            dict set spine_x $net [expr {$axis + [lindex $x 1]}]
        } elseif {$x < 0} {
            dict set spine_x $net [expr {$width + $x}]
        }
    }

    # devices and their terminals
    set channels {}
    foreach entry $plan {
        lassign $entry row sizes offsets cy ydown down_nets yup up_nets
        set terms {}
        foreach item $row size $sizes offset $offsets {
            lassign $size w h
            set cx [expr {round(($axis + $offset) * $::scale) / $::scale}]
            put [lindex $item 0] $cx $cy $w $h
            lappend terms {*}[terminals $item $cx $cy]
        }
        foreach nets [list $down_nets $up_nets] dir {down up} y0 [list $ydown $yup] {
            set yt $y0
            foreach net $nets {
                set step [expr {$net in $::wide ? 2 * $pitch : $pitch}]
                lappend channels [list $net [expr {$yt + $step / 2}] [lmap t $terms {
                    if {[lindex $t 0] ne $net || [lindex $t 1] ne $dir} continue; set t }]]
                set yt [expr {$yt + $step}]
            }
        }
    }

    # trunks and stubs
    set extent {}
    foreach channel $channels {
        lassign $channel net yt terms
        set xs [lmap t $terms { lindex $t 2 }]
        if {[dict exists $spine_x $net]} {
            set xspine [dict get $spine_x $net]
            lappend xs $xspine
            via3 $xspine $yt
            if {[dict exists $extent $net]} {
                lassign [expr {[dict exists $extent $net] ? [dict get $extent $net] : {0 0}}] lo hi
                dict set extent $net [list [expr {min($lo, $yt)}] [expr {max($hi, $yt)}]]
            } else {
                dict set extent $net [list $yt $yt]
            }
        } elseif {[llength $terms] < 2} {
            error "net $net has one terminal and no spine"
        }
        set half_width [expr {$net in $::wide ? 0.6 : 0.2}]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yt - $half_width}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yt + $half_width}]
        foreach t $terms {
            lassign $t n dir x y layer
            switch $layer {
                m2 {
                    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yt
                    via2 $x $yt
                }
                m4 {
                    rect m4 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$yt + 0.2}]
                    via3 $x $yt
                }
                m4s {
                    rect m4 [expr {$x - 0.24}] $y [expr {$x + 0.24}] $yt
                    via3 $x $yt
                }
            }
        }
    }

    # spines
    dict for {net x} $spine_x {
        set w [dict get $widths $net]
        lassign [expr {[dict exists $extent $net] ? [dict get $extent $net] : {0 0}}] lo hi
        if {$net in $ports} { set hi $height }
        if {$net in $bottom} { set lo 0 }
        rect m4 [expr {$x - $w / 2}] [expr {$lo - 0.2}] [expr {$x + $w / 2}] [expr {$hi + 0.2}]
    }
    return [list $width $height $axis $spine_x]
}

# ---------------------------------------------------------------------------
# control cell: bias, hold, kick and bank drivers

set lvt "nfet_01v8_lvt"
proc mim {name size top bottom {flip 0}} { list $name cap_mim_m3_1 [list w $size l $size] [list $top $bottom] $flip }
proc hpo {name l top bottom {turn 0}} { list $name res_high_po_0p35 [list l $l guard 0] [list $top $bottom] $turn }
proc small {name type w l d g s {b VSS} {flip 0}} {
    list $name $type [list w $w l $l nf 1 guard 1 viagt 100] [list $d $g $s $b] $flip
}

set ctl_rows {}
# varactor gate hold and bank plate bias, each P side the mirror of its N side
lappend ctl_rows [list [hpo XRVP 4.5 VP VG] \
    [list XBVP nfet_01v8 {w 5 l 0.15 nf 2 guard 1 viagt 100} {VP HOLD VG VSS} 0] \
    [list XBVN nfet_01v8 {w 5 l 0.15 nf 2 guard 1 viagt 100} {VN HOLD VG VSS} 1] [hpo XRVN 4.5 VN VG]]
set items {}
foreach bit {2 1 0} { lappend items [hpo XRP$bit 20 PA$bit BIAS$bit] [small XPP$bit nfet_01v8 1 0.15 PA$bit G$bit VSS] }
foreach bit {0 1 2} { lappend items [small XPN$bit nfet_01v8 1 0.15 NA$bit G$bit VSS] [hpo XRN$bit 20 NA$bit BIAS$bit] }
lappend ctl_rows $items

# bank logic supply, varactor well feed, gate hold and kick driver
lappend ctl_rows [list [hpo XRDL 2 VDD VDDL] [small XBLL pfet_01v8 1 0.5 VSS SLEEP KL VDD] \
    [mim XCDL 15 VDDL VSS] [hpo XRDW 0.51 VDD VDDW] [small XBLW pfet_01v8 1 0.5 VSS SLEEP KW VDD] \
    [small XHN nfet_01v8 0.84 0.5 HOLD CEN VSS] [small XHP pfet_01v8 2 0.5 HOLD CEN VDDL VDDL] \
    [small XKBN nfet_01v8 1 0.15 KICKB HOLD VSS] [small XKBP pfet_01v8 2 0.15 KICKB HOLD VDDL VDDL] \
    [list XKDN nfet_01v8 {w 4 l 0.15 nf 2 guard 1 viagt 100} {KICK KICKB VSS VSS} 0] \
    [list XKDP pfet_01v8 {w 4 l 0.15 nf 4 guard 1 viagt 100} {KICK KICKB VDDL VDDL} 0]]
lappend ctl_rows [list [mim XCDW0 22.63 VDDW VSS] [mim XCDW1 22.63 VDDW VSS 1]]
lappend ctl_rows [list [hpo XRB0 60 G0 K0 turn] [hpo XRB1 60 G1 K1 turn]]
lappend ctl_rows [list [hpo XRB2 60 G2 K2 turn] [hpo XRDB 30 VDDL KL turn] [hpo XRWB 15 VDDW KW turn]]
lappend ctl_rows [list [hpo XRG0 8 BB0 G0] [hpo XRG1 8 BB1 G1] [hpo XRG2 8 BB2 G2]]

# bank bit drivers
foreach bit {0 1 2} {
    lappend ctl_rows [list \
        [small XPD$bit nfet_01v8 0.42 0.15 BIAS$bit G$bit VSS] \
        [small XPV$bit nfet_01v8 0.42 0.15 BIAS$bit BL$bit VG] [mim XCB$bit 7 BIAS$bit VSS] \
        [small XIN$bit nfet_01v8 1.68 0.5 BN$bit B$bit VSS] [small XIP$bit pfet_01v8 4 0.5 BN$bit B$bit VDDL VDDL] \
        [small XJN$bit nfet_01v8 1.68 0.5 BB$bit BN$bit VSS] [small XJP$bit pfet_01v8 4 0.5 BB$bit BN$bit VDDL VDDL] \
        [small XKN$bit nfet_01v8 0.84 0.5 BL$bit BB$bit VSS] [small XKP$bit pfet_01v8 2 0.5 BL$bit BB$bit VDDL VDDL] \
        [mim XCN$bit 12 BN$bit VSS] [mim XCL$bit 7 BB$bit VSS] [small XBL$bit nfet_01v8 1 0.15 K$bit VG VSS]]
}

# The lines into the tank's axis strip, by their offset from the axis: P side left, N side
# right, each the mirror of the other.
set lines [dict create VTUNE 0 PA2 -1.2 NA2 1.2 PA1 -2.4 NA1 2.4 PA0 -3.6 NA0 3.6 \
    G2 -4.8 G1 4.8 G0 -6.0 VSS 6.0 KICK -7.2 VDDW 7.2 VP -8.4 VN 8.4]
set ctl_sides {}
dict for {net x} $lines { dict set ctl_sides $net [list $x 0.6] }
foreach net {VDD VG SLEEP} { dict set ctl_sides $net {left 1.3} }
set ctl_ports {VDD VG VTUNE SLEEP CEN B2 B1 B0 VSS}

load ciera_ctl
set ctl [build $ctl_rows $ctl_sides $ctl_ports [dict keys $lines] 9.8]
lassign $ctl ctl_w ctl_h ctl_axis ctl_spine
select top cell
lassign [lmap v [box values] { expr {$v / $::scale} }] cx1 cy1 cx2 cy2

# ---------------------------------------------------------------------------
# the core: tail, pair and tank around the axis, P to the left, N to the right
#
# The tank is the radio-frequency net. Each side's capacitors sit in one column under a metal 5
# plane that takes every top plate through a via array, and the pair and the ring's ports are
# strapped straight onto it. The axis strip between the columns holds what joins P to N: the
# bank switches, the fixed capacitors' ground bridge and the varactors.

load ciera_core
set strip 18.0
set outer 44.5
set right_edge [expr {max(50.0, $cx2 - $ctl_axis)}]
# fixed capacitor, one unit a side, its length trimmed for the band's centre
set fixed_l 24.7

# bottom edge: P's port strap for the ring, then the ground strap
set port_h 5.0
rect m4 -$outer 0 $right_edge $port_h
rect m4 [expr {$right_edge - $port_h}] 0 $right_edge 12.0
set gnd_lo 6.0
set gnd_hi 9.0
set left_rail [expr {min(-$outer - 1.6, $cx1 - $ctl_axis - 0.6)}]
rect m3 [expr {$left_rail - 6.0}] $gnd_lo $right_edge $gnd_hi
rect m3 [expr {$right_edge - $gnd_hi}] 0 [expr {$right_edge - $gnd_lo}] $gnd_hi
# ground rail up the outer edge
stack [expr {$left_rail - 6.0}] [expr {$gnd_lo + 0.2}] $left_rail [expr {$gnd_hi - 0.2}] m3 m5

# tail: two rows of 50 fingers, drains to the pair's source, sources on the ground plane
proc fingers {cx nf pitch} {
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - $nf / 2.0) * $pitch}] }
    return $xs
}
proc diffusion_vias {xs indices y1 y2} {
    foreach i $indices {
        set x [lindex $xs $i]
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}
proc evens {n} { set r {}; for {set i 0} {$i <= $n} {incr i 2} { lappend r $i }; return $r }
proc odds {n} { set r {}; for {set i 1} {$i <= $n} {incr i 2} { lappend r $i }; return $r }

set riser 17.5
set tail_y [list [expr {$gnd_hi + 0.6 + 3.4}]]
lappend tail_y [expr {[lindex $tail_y 0] + 6.57}]
set xs [fingers 0 50 0.79]
foreach cy $tail_y index {0 1} {
    device XMT$index nfet_01v8 {w 5 l 0.5 nf 50 guard 1 viagt 100} 0 $cy
    diffusion_vias $xs [evens 50] [expr {$cy - 2.35}] [expr {$cy - 0.35}]
    diffusion_vias $xs [odds 50] [expr {$cy + 0.35}] [expr {$cy + 2.35}]
    rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$cy - 2.44}] [expr {[lindex $xs end] + 0.13}] [expr {$cy - 0.26}]
    rect m2 [expr {[lindex $xs 1] - 0.13}] [expr {$cy + 0.26}] [expr {[lindex $xs end-1] + 0.13}] [expr {$cy + 2.44}]
    stack [expr {-$riser + 1.1}] [expr {$cy - 2.4}] [expr {$riser - 1.1}] [expr {$cy - 0.3}] m2 m4
    stack [expr {[lindex $xs 1] - 0.13}] [expr {$cy + 0.3}] [expr {[lindex $xs end-1] + 0.13}] [expr {$cy + 2.4}] m2 m3
    # gate bars, both ends of every finger, out to the left
    foreach sign {1 -1} {
        rect m1 -23.0 [expr {$cy + $sign * 2.66}] [expr {[lindex $xs end] - 0.2}] [expr {$cy + $sign * 2.89}]
    }
    # ring to the ground plane
    foreach x {-15 -5 5 15} { cstack $x [expr {$cy + 3.285}] 0.5 0.3 m1 m1; via1 $x [expr {$cy + 3.285}]; cstack $x [expr {$cy + 3.285}] 0.5 0.5 m2 m4 }
}
set tail_top [expr {[lindex $tail_y 1] + 3.4}]
rect m1 -23.0 [expr {[lindex $tail_y 0] - 2.89}] -22.5 [expr {[lindex $tail_y 1] + 2.89}]
# ground plane over the tail, down onto the ground strap
stack -20.6 [expr {$gnd_lo + 0.1}] 20.6 [expr {$gnd_hi - 0.1}] m3 m4
rect m4 -20.6 [expr {$port_h + 0.6}] 20.6 $tail_top
# tail gate line: down the gate bars' join, then out to the outer edge on metal 3
cstack -22.75 [lindex $tail_y 0] 0.5 1.0 m1 m3
rect m3 [expr {$left_rail - 8.0}] [expr {[lindex $tail_y 0] - 0.5}] -22.5 [expr {[lindex $tail_y 0] + 0.5}]
set tail_line [expr {$left_rail - 7.6}]

# Cross-coupled pair: four rows up the axis in ABBA order, each one device of 48 fingers of
# 2.5 um with a dummy finger at each end in the same diffusion. The short fingers keep each
# one's gate resistance near 420 ohm (a third of its poly's 800 ohm and one 152 ohm contact), about
# 3 % of the reactance of its 4.4 fF of gate at the carrier. Each row's
# drains go straight up to its own tank stripe on metal 4 and 5, and its gates, contacted on
# alternate ends, reach the other side's stripe through risers at the row's ends.
set pair_pitch 4.07
set rows {}
set cy [expr {$tail_top + 1.2 + 2.15}]
foreach name {XMA0 XMB1 XMB2 XMA3} {
    lappend rows [list $name $cy [expr {[string index $name 2] eq "A" ? {P N} : {N P}}]]
    set cy [expr {$cy + $pair_pitch}]
}
set pair_top [expr {$cy - $pair_pitch + 2.15}]
set xs [fingers 0 50 0.48]
proc finger {k} { expr {($k + 0.5 - 25) * 0.48} }
set sources [concat 0 [odds 50] 50]
set column [dict create N,top -13.6 P,top -15.1 N,bottom 13.6 P,bottom 15.1]
foreach row $rows index {0 1 2 3} {
    lassign $row name cy nets
    lassign $nets drain gate
    device $name $lvt {w 2.5 l 0.15 nf 50 guard 1 viagt 100} 0 $cy
    diffusion_vias $xs $sources [expr {$cy - 1.15}] [expr {$cy - 0.3}]
    diffusion_vias $xs [lrange [evens 50] 1 end-1] [expr {$cy + 0.3}] [expr {$cy + 1.15}]
    rect m2 [expr {-$riser - 0.7}] [expr {$cy - 1.19}] [expr {$riser + 0.7}] [expr {$cy - 0.26}]
    stack [expr {[lindex $xs 2] - 0.13}] [expr {$cy + 0.26}] [expr {[lindex $xs 48] + 0.13}] [expr {$cy + 1.19}] m2 m4
    foreach sign {-1 1} { stack [expr {$sign * $riser - 0.7}] [expr {$cy - 1.15}] [expr {$sign * $riser + 0.7}] [expr {$cy - 0.3}] m2 m3 }

    # gate bars out to their risers: top to the left, bottom to the right
    set top [dict get $column $gate,top]
    set bottom [dict get $column $gate,bottom]
    rect m1 [expr {$top - 0.2}] [expr {$cy + 1.41}] [expr {[finger 47] + 0.145}] [expr {$cy + 1.64}]
    rect m1 [expr {[finger 2] - 0.145}] [expr {$cy - 1.64}] [expr {$bottom + 0.2}] [expr {$cy - 1.41}]
    cstack $top [expr {$cy + 1.525}] 0.4 0.4 m1 m3
    cstack $bottom [expr {$cy - 1.55}] 0.4 0.4 m1 m3
    # the other side's stripe is the neighbour row's, above for rows 0 and 2, below for 1 and 3
    set target [expr {$index % 2 ? $cy - $pair_pitch + 1.0 : $cy + $pair_pitch - 1.0}]
    rect m3 [expr {$top - 0.25}] [expr {$cy + 1.525}] [expr {$top + 0.25}] $target
    rect m3 [expr {$bottom - 0.25}] [expr {$cy - 1.55}] [expr {$bottom + 0.25}] $target
    cstack $top $target 0.5 0.5 m3 m4
    cstack $bottom $target 0.5 0.5 m3 m4

    # dummies: gates round the ring's ends onto the source strap, so that every terminal is S
    rect m1 [expr {[finger 0] - 0.145}] [expr {$cy - 1.64}] -12.87 [expr {$cy - 1.41}]
    rect m1 -13.13 [expr {$cy - 1.64}] -12.87 [expr {$cy - 0.57}]
    via1 -13.0 [expr {$cy - 0.73}]
    rect m1 [expr {[finger 49] - 0.145}] [expr {$cy + 1.41}] 13.13 [expr {$cy + 1.64}]
    rect m1 12.87 [expr {$cy - 0.89}] 13.13 [expr {$cy + 1.64}]
    via1 13.0 [expr {$cy - 0.73}]
    # ring to ground along the left end
    rect m1 -19.4 [expr {$cy + 1.92}] -12.3 [expr {$cy + 2.15}]

    # tank stripe: P runs left to the P plane, N right to the N plane
    if {$drain eq "P"} { set span {-30.0 16.0} } else { set span {-16.0 30.0} }
    lassign $span x1 x2
    rect m4 $x1 [expr {$cy - 1.75}] $x2 [expr {$cy + 1.75}]
    stack $x1 [expr {$cy - 1.2}] $x2 [expr {$cy + 1.2}] m4 m5
}
rect m1 -19.4 [expr {$tail_top - 0.23}] -18.9 $pair_top
# source risers from the pair down to the tail's drains
foreach sign {-1 1} {
    rect m3 [expr {$sign * $riser - 0.75}] [expr {[lindex $tail_y 0] + 0.3}] [expr {$sign * $riser + 0.75}] \
        [expr {[lindex $rows end 1] - 0.3}]
}

# start kick on P, and its balance on N, between the pair and the bank
set kick_y [expr {$pair_top + 3.5}]
set top [mim_at XKICK -12.0 $kick_y 3 3 1]
rect m4 [expr {[lindex $top 2] - 0.5}] [expr {$kick_y - 0.3}] [expr {[dict get $lines KICK] + 0.3}] [expr {$kick_y + 0.3}]
rect m3 -18.5 [expr {$kick_y - 1.0}] -14.0 [expr {$kick_y + 1.0}]
cstack -17.0 $kick_y 2.0 2.0 m3 m5
set top [mim_at XKBAL 12.0 $kick_y 3 3 1]
rect m4 [expr {[lindex $top 2] - 0.5}] [expr {$kick_y - 0.85}] 17.1 [expr {$kick_y + 0.85}]
cstack 16.2 $kick_y 1.8 1.8 m4 m5
rect m5 15.3 [expr {$kick_y - 0.9}] 19.0 [expr {$kick_y + 0.9}]
rect m3 [expr {[dict get $lines VSS] - 0.3}] [expr {$kick_y - 0.5}] 10.0 [expr {$kick_y + 0.5}]
cstack [dict get $lines VSS] $kick_y 0.5 0.5 m3 m4
set field [expr {$kick_y + 3.2}]

# tank columns: every capacitor's top plate on the side's plane
set tops {}
proc plane {args} { lappend ::tops $args }

# bank: bit 2 in two rows of two units, bit 1 one row of two, bit 0 one unit; each bit's
# switch on the axis, its plates joined to the switch on metal 3
set unit 8.35
set bank_pitch [expr {$unit + 2.8}]
set inner [expr {-$strip - 0.93 - $unit / 2}]
set slots [list $inner [expr {$inner - 10.5}]]
set bank_rows {}
for {set i 0} {$i < 4} {incr i} { lappend bank_rows [expr {$field + 2.0 + $unit / 2 + $i * $bank_pitch}] }
set bits [list 2 [list 0 0 1 0 0 1 1 1] 1 [list 0 2 1 2] 0 [list 0 3]]
foreach {bit places} $bits {
    set units 0
    set ys {}
    foreach {slot row} $places {
        set x [lindex $slots $slot]
        set y [lindex $bank_rows $row]
        lappend ys $y
        mim_at XC${bit}P$units $x $y $unit $unit
        mim_at XC${bit}N$units [expr {-$x}] $y $unit $unit 1
        plane $x $y $unit $unit
        incr units
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - $unit / 2 - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + $unit / 2 + 0.2}]
    set far [expr {[lindex $slots [expr {$units > 1}]] - $unit / 2 - 0.93}]
    rect m3 $far $lo -$strip $hi
    rect m3 [expr {-$far}] $lo $strip $hi

    # switch: drains on the P plates above its axis, sources on the N plates below
    set cy [expr {($lo + $hi) / 2}]
    set nf [expr {8 * $units}]
    set sx [fingers 0 $nf 0.48]
    set ring [expr {$nf * 0.24 + 0.84}]
    device XS$bit $lvt [list w 5 l 0.15 nf $nf guard 1 viagt 100] 0 $cy
    diffusion_vias $sx [evens $nf] [expr {$cy + 0.35}] [expr {$cy + 2.35}]
    diffusion_vias $sx [odds $nf] [expr {$cy - 2.35}] [expr {$cy - 0.35}]
    stack -$strip [expr {$cy + 0.26}] [expr {[lindex $sx end] + 0.13}] [expr {$cy + 2.44}] m2 m3
    stack [expr {[lindex $sx 1] - 0.13}] [expr {$cy - 2.44}] $strip [expr {$cy - 0.26}] m2 m3
    rect m3 -$strip [expr {$cy - 3.0}] [expr {-$ring - 0.3}] [expr {$cy + 3.0}]
    rect m3 [expr {$ring + 0.3}] [expr {$cy - 3.0}] $strip [expr {$cy + 3.0}]
    cstack [dict get $lines PA$bit] [expr {$cy + 1.35}] 0.5 0.5 m3 m4
    cstack [dict get $lines NA$bit] [expr {$cy - 1.35}] 0.5 0.5 m3 m4
    # gate bars joined outside the ring on the right, then up to the bit's line
    rect m1 [expr {[lindex $sx 1] - 0.05}] [expr {$cy + 2.66}] [expr {$ring + 0.7}] [expr {$cy + 2.89}]
    rect m1 [expr {[lindex $sx 0] + 0.1}] [expr {$cy - 2.89}] [expr {$ring + 0.7}] [expr {$cy - 2.66}]
    rect m1 [expr {$ring + 0.3}] [expr {$cy - 2.89}] [expr {$ring + 0.7}] [expr {$cy + 4.15}]
    set xg [dict get $lines G$bit]
    rect m1 [expr {min($xg - 0.25, $ring + 0.3)}] [expr {$cy + 3.65}] [expr {max($xg + 0.25, $ring + 0.7)}] [expr {$cy + 4.15}]
    cstack $xg [expr {$cy + 3.9}] 0.5 0.5 m1 m4
    dict set ends G$bit [expr {$cy + 3.9}]
    dict set ends PA$bit [expr {$cy + 1.35}]
    dict set ends NA$bit [expr {$cy - 1.35}]
}
set bank_top [expr {[lindex $bank_rows end] + $unit / 2 + 0.2}]

# fixed capacitors, grounded through a bridge across the axis
set wide_cap 24.5
set column_x [expr {-$strip - 0.93 - $wide_cap / 2}]
set fixed_y [expr {$bank_top + 2.4 + $fixed_l / 2 + 0.2}]
mim_at XCFP0 $column_x $fixed_y $wide_cap $fixed_l
mim_at XCFN0 [expr {-$column_x}] $fixed_y $wide_cap $fixed_l 1
plane $column_x $fixed_y $wide_cap $fixed_l
rect m3 -$strip [expr {$fixed_y - $fixed_l / 2 - 0.2}] $strip [expr {$fixed_y + $fixed_l / 2 + 0.2}]
cstack [dict get $lines VSS] $fixed_y 0.5 0.5 m3 m4
set fixed_top [expr {$fixed_y + $fixed_l / 2 + 0.2}]

# varactor coupling capacitors, their bottom plates joined into VP and VN
set coupling_y {}
for {set i 0} {$i < 3} {incr i} {
    set y [expr {$fixed_top + 2.4 + 12.45 + $i * 27.3}]
    lappend coupling_y $y
    mim_at XCCP$i $column_x $y $wide_cap $wide_cap
    mim_at XCCN$i [expr {-$column_x}] $y $wide_cap $wide_cap 1
    plane $column_x $y $wide_cap $wide_cap
}
set field_top [expr {[lindex $coupling_y end] + 14.4}]
foreach sign {-1 1} {
    rect m3 [expr {$sign * $strip}] [expr {[lindex $coupling_y 0] - 12.45}] [expr {$sign * ($strip + 0.93 * 2 + $wide_cap)}] [expr {[lindex $coupling_y end] + 12.45}]
}
foreach net {VP VN} sign {-1 1} {
    set y [expr {[lindex $coupling_y 2] + 8.5}]
    rect m3 [expr {$sign * $strip}] [expr {$y - 0.5}] [expr {[dict get $lines $net] - $sign * 0.3}] [expr {$y + 0.5}]
    cstack [dict get $lines $net] $y 0.5 0.5 m3 m4
    dict set ends $net $y
}

# varactors: two devices of 17 fingers a side, stacked beside the middle coupling capacitor.
# Their channels meet on the axis (VTUNE), and their gates leave outwards to the plates.
set vx [fingers 0 17 0.79]
set var_y [list [expr {[lindex $coupling_y 1] - 4.2}] [expr {[lindex $coupling_y 1] + 4.2}]]
foreach sign {-1 1} { rect nwell [expr {$sign * 16.05}] [expr {[lindex $coupling_y 1] - 1.0}] [expr {$sign * 0.95}] [expr {[lindex $coupling_y 1] + 1.0}] }
foreach cy $var_y index {a b} {
    foreach side {P N} sign {-1 1} {
        set cx [expr {$sign * 8.5}]
        device XV$side$index pfet_01v8 {w 5 l 0.5 nf 17 guard 1 viagt 100} $cx $cy
        set all {}
        for {set i 0} {$i <= 17} {incr i} { lappend all $i }
        diffusion_vias [lmap x $vx { expr {$x + $cx} }] $all [expr {$cy - 2.35}] [expr {$cy + 2.35}]
        rect m2 [expr {$cx - 6.85}] [expr {$cy - 2.44}] [expr {$sign * 0.3}] [expr {$cy + 2.44}]
        rect m2 [expr {$cx - 6.85}] [expr {$cy - 2.44}] [expr {$cx + 6.85}] [expr {$cy + 2.44}]
        foreach y {2.775 -2.775} {
            rect m1 [expr {$sign * 17.3}] [expr {$cy + $y - 0.115}] [expr {$sign * 1.8}] [expr {$cy + $y + 0.115}]
        }
        # well ring
        for {set x 2.0} {$x < 15.0} {set x [expr {$x + 4.0}]} { via1 [expr {$sign * $x}] [expr {$cy + 3.33}] }
    }
    rect m2 -15.0 [expr {$cy + 3.18}] 15.0 [expr {$cy + 3.48}]
    cstack 0 $cy 1.0 4.6 m2 m3
}
foreach side {P N} sign {-1 1} {
    set x [expr {$sign * 17.05}]
    set lo [expr {[lindex $var_y 0] - 2.89}]
    set hi [expr {[lindex $var_y 1] + 2.89}]
    rect m1 [expr {$x - 0.25}] $lo [expr {$x + 0.25}] $hi
    stack [expr {$x - 0.25}] [expr {[lindex $var_y 0] - 1.0}] [expr {$x + 0.25}] [expr {[lindex $var_y 1] + 1.0}] m1 m3
    rect m3 [expr {$x - 0.25}] [expr {[lindex $var_y 0] - 1.0}] [expr {$sign * $strip}] [expr {[lindex $var_y 1] + 1.0}]
}
rect m3 -0.5 [lindex $var_y 0] 0.5 [lindex $var_y 1]
cstack 0 [lindex $var_y 0] 0.5 0.5 m3 m4
dict set ends VTUNE [lindex $var_y 0]
foreach cy $var_y { cstack [dict get $lines VDDW] [expr {$cy + 3.33}] 0.5 0.5 m2 m4 }
dict set ends VDDW [expr {[lindex $var_y 0] + 3.33}]
dict set ends KICK $kick_y
dict set ends VSS $kick_y

# planes: metal 5 over each column, on every top plate through via4 arrays
# Magic takes no via4 over a MIM's top plate, so each column's plates are joined by metal 4
# bars in the gaps between units, and the bars carry the via4 arrays.
set slots {}
foreach cap $tops {
    lassign $cap x y w l
    dict lappend slots $x [list $y $l]
}
dict for {x caps} $slots {
    set w [expr {abs($x) == abs($column_x) ? $wide_cap : $unit}]
    set caps [lsort -real -index 0 $caps]
    foreach flip {0 1} sign {1 -1} {
        set plates [lmap cap $caps { lassign $cap y l; mim_top [expr {$sign * $x}] $y $w $l $flip }]
        set gaps [list [list [expr {[lindex $plates 0 1] - 2.2}] [lindex $plates 0 1]]]
        for {set i 1} {$i < [llength $plates]} {incr i} {
            lappend gaps [list [lindex $plates [expr {$i - 1}] 3] [lindex $plates $i 1]]
        }
        lappend gaps [list [lindex $plates end 3] [expr {[lindex $plates end 3] + 2.2}]]
        lassign [lindex $plates 0] x1 - x2 -
        foreach gap $gaps {
            lassign $gap lo hi
            rect m4 $x1 [expr {$lo - 0.3}] $x2 [expr {$hi + 0.3}]
            rect m5 $x1 $lo $x2 $hi
            rect via4 [expr {$x1 + 0.3}] [expr {$lo + 0.3}] [expr {$x2 - 0.3}] [expr {$hi - 0.3}]
        }
    }
}
rect m5 -$outer 0 [expr {-$strip - 1.5}] $pair_top
rect m5 -$outer [expr {[lindex $rows end 1] - 1.2}] -$strip $field_top
rect m5 -$strip [expr {$kick_y - 1.0}] -16.0 [expr {$kick_y + 1.0}]
rect m5 [expr {$strip + 1.5}] 0 $outer $pair_top
rect m5 $strip $pair_top $outer $field_top
stack [expr {-$outer + 0.5}] 0.5 [expr {-$strip - 2.0}] [expr {$port_h - 0.5}] m4 m5

# Places a cell with its bounding box's lower left at (x, y), turned or mirrored, and returns
# what `at` needs to map the cell's own coordinates to its parent's.
proc place {cell use orient x y parent} {
    load $cell
    select top cell
    lassign [lmap v [box values] { expr {$v / $::scale} }] x1 y1 x2 y2
    load $parent
    box 0 0 0 0
    getcell $cell
    select cell ${cell}_0
    identify $use
    switch $orient {
        sideways { sideways }
        upsidedown { upsidedown }
        both { sideways; upsidedown }
        cw { clockwise 90 }
        ccw { clockwise 270 }
    }
    move to [grid $x] [grid $y]
    return [list $orient $x $y $x1 $y1 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc at {placement u v} {
    lassign $placement orient x y x1 y1 w h
    set a [expr {$u - $x1}]
    set b [expr {$v - $y1}]
    switch $orient {
        none { return [list [expr {$x + $a}] [expr {$y + $b}]] }
        sideways { return [list [expr {$x + $w - $a}] [expr {$y + $b}]] }
        upsidedown { return [list [expr {$x + $a}] [expr {$y + $h - $b}]] }
        both { return [list [expr {$x + $w - $a}] [expr {$y + $h - $b}]] }
        cw { return [list [expr {$x + $b}] [expr {$y + $w - $a}]] }
        ccw { return [list [expr {$x + $h - $b}] [expr {$y + $a}]] }
    }
}
# a label on a point, or along a rectangle w by h centred there
proc label_at {name layer x y {w 0} {h 0}} {
    box [grid [expr {$x - $w / 2}]] [grid [expr {$y - $h / 2}]] [grid [expr {$x + $w / 2}]] [grid [expr {$y + $h / 2}]]
    label $name c $layer
}

# control cell above the tank, on the core's axis
set ctl_y [expr {$field_top + 3.0}]
set ctl_at [place ciera_ctl XCTL none [expr {$cx1 - $ctl_axis}] [expr {$ctl_y + $cy1}] ciera_core]
set core_top [expr {$ctl_y + $cy2}]
dict for {net x} $lines {
    rect m4 [expr {$x - 0.3}] [expr {[dict get $ends $net] - 0.25}] [expr {$x + 0.3}] [expr {$ctl_y + 1.0}]
}

# ground and tail gate up the outer edge
set rail [list [expr {$left_rail - 6.0}] $left_rail]
stack [lindex $rail 0] $gnd_lo [lindex $rail 1] $core_top m4 m5
rect m3 [lindex $rail 0] [expr {$field_top + 0.6}] [expr {[dict get $lines VSS] + 0.3}] [expr {$field_top + 1.6}]
cstack [dict get $lines VSS] [expr {$field_top + 1.1}] 0.5 0.5 m3 m4
rect m4 [expr {[dict get $lines VSS] - 0.3}] [expr {$field_top + 0.8}] [expr {[dict get $lines VSS] + 0.3}] [expr {$field_top + 1.6}]
cstack [expr {[lindex $rail 0] + 0.5}] [expr {$field_top + 1.1}] 0.6 0.6 m3 m4
rect m3 [expr {$tail_line - 0.4}] [expr {[lindex $tail_y 0] - 0.5}] [expr {$tail_line + 0.4}] $core_top

# ring ports at the inner corner: N reaches the right edge above P's strap
rect m5 [expr {$right_edge - 28.0}] 0 $right_edge 30.0

# ---------------------------------------------------------------------------
# one ring link: A is the core before it in the ring, B the one after
#
# Both edges carry the same bands as a core's inner corner: P on metal 4 from 0 to 5 um,
# ground on metal 3 from 6 to 9 um and N on metal 5 from 14 to 28 um. The switches sit across
# the link between them, P's the mirror of N's, and the gate line's decoupling above.

load ciera_link
set link_w 32.0
set mid [expr {$link_w / 2}]
set sx [fingers $mid 48 0.48]
set ring [expr {48 * 0.24 + 0.84}]
set gate_x [expr {$mid - $ring - 0.8}]
# 48 fingers of 2.5 um, as the pair's: the P and N switches' gates carry the tank's differential
# current, and a finger is contacted at one end only
foreach name {XMP XMN} cy {3.0 21.0} band {{0.6 5.0} {14.0 28.0}} sign {1 -1} {
    device $name $lvt {w 2.5 l 0.15 nf 48 guard 1 viagt 100} $mid $cy
    # A on the half nearer the middle of the link, B on the other, so that the two mirror
    set ya [expr {$cy + $sign * 0.725}]
    set yb [expr {$cy - $sign * 0.725}]
    diffusion_vias $sx [evens 48] [expr {$ya - 0.425}] [expr {$ya + 0.425}]
    diffusion_vias $sx [odds 48] [expr {$yb - 0.425}] [expr {$yb + 0.425}]
    stack 3.2 [expr {$ya - 0.47}] [expr {[lindex $sx end] + 0.13}] [expr {$ya + 0.47}] m2 m4
    stack [expr {[lindex $sx 1] - 0.13}] [expr {$yb - 0.47}] [expr {$link_w - 3.2}] [expr {$yb + 0.47}] m2 m4
    lassign $band lo hi
    if {$name eq "XMP"} {
        rect m4 0 $lo 3.5 $hi
        rect m4 [expr {$link_w - 3.5}] $lo $link_w $hi
    } else {
        # landing pads onto the metal 5 band along the straps, each widened away from the other
        # strap, with four via4 cuts each
        stack 0.6 [expr {$ya + 0.47 - 2.0}] 8.0 [expr {$ya + 0.47}] m4 m5
        stack [expr {$link_w - 8.0}] [expr {$yb - 0.47}] [expr {$link_w - 0.6}] [expr {$yb - 0.47 + 2.0}] m4 m5
        rect m5 0 $lo 3.0 $hi
        rect m5 [expr {$link_w - 3.0}] $lo $link_w $hi
    }
    # gate bars out to the left, to the gate line: odd fingers are contacted on top, even below
    rect m1 [expr {$gate_x - 0.2}] [expr {$cy + 1.41}] [expr {$mid + 11.28 + 0.145}] [expr {$cy + 1.64}]
    rect m1 [expr {$gate_x - 0.2}] [expr {$cy - 1.64}] [expr {$mid + 10.8 + 0.145}] [expr {$cy - 1.41}]
    # ring to ground, on the ground column at the left edge
    cstack $mid [expr {$cy + 2.035}] 0.6 0.23 m1 m1
    via1 $mid [expr {$cy + 2.035}]
    cstack $mid [expr {$cy + 2.035}] 0.6 0.6 m2 m3
    rect m3 0 [expr {$cy + 1.75}] $mid [expr {$cy + 2.32}]
}
# XMP's ring ground, below the ground band, joins it at the left edge
rect m3 0 4.75 2.5 6.5
set caps_y 31.0
# the gate line carries the two switches' gate current between them: metal 1 and 2
rect m1 [expr {$gate_x - 0.2}] 0.11 [expr {$gate_x + 0.2}] [expr {$caps_y - 2.2}]
rect m2 [expr {$gate_x - 0.2}] 0.11 [expr {$gate_x + 0.2}] [expr {$caps_y - 2.2}]
for {set y 0.6} {$y < $caps_y - 3.0} {set y [expr {$y + 1.0}]} { via1 $gate_x $y }
# up to the capacitors' plates clear of the ground column
rect m1 [expr {$gate_x - 0.2}] [expr {$caps_y - 3.0}] 4.25 [expr {$caps_y - 2.2}]
rect m2 [expr {$gate_x - 0.2}] [expr {$caps_y - 3.0}] 4.25 [expr {$caps_y - 2.2}]
cstack 4.0 [expr {$caps_y - 2.6}] 0.5 0.8 m1 m4


# gate line decoupling, 5 pF in three units, top plates joined by metal 4 bars
set cap 29.0
set unit_y {}
for {set i 0} {$i < 3} {incr i} {
    set y [expr {$caps_y + 0.2 + $cap / 2 + $i * ($cap + 2.8)}]
    lappend unit_y $y
    mim_at XC[string index ABC $i] $mid $y $cap $cap
}
set plates [lmap y $unit_y { mim_top $mid $y $cap $cap }]
lassign [lindex $plates 0] px1 - px2 -
rect m4 $px1 [expr {$caps_y - 3.2}] $px2 [expr {[lindex $plates 0 1] + 0.3}]
for {set i 1} {$i < 3} {incr i} {
    rect m4 $px1 [expr {[lindex $plates [expr {$i - 1}] 3] - 0.3}] $px2 [expr {[lindex $plates $i 1] + 0.3}]
}
set caps_top [expr {[lindex $unit_y end] + $cap / 2 + 0.2}]
rect m3 [expr {$mid - $cap / 2 - 0.93}] $caps_y [expr {$mid + $cap / 2 + 0.93}] $caps_top

# bleeder in three pieces in series, then the series resistor from the gate pin, all turned
set rows [list [expr {$caps_top + 4.0}] [expr {$caps_top + 7.5}] [expr {$caps_top + 11.0}]]
rect m4 $px1 [expr {[lindex $plates end 3] - 0.3}] $px2 [expr {[lindex $rows 0] + 0.3}]
set bleed {}
foreach piece {a b c} y $rows {
    set item [list XRB$piece res_high_po_0p69 {l 25 guard 0} {right left} turn]
    lassign [generate $item] w h
    put XRB$piece $mid $y $w $h
    lappend bleed [terminals $item $mid $y]
}
proc end_of {terms index} { lrange [lindex $terms $index] 2 3 }
lassign [end_of [lindex $bleed 0] 1] x y
cstack $x $y 0.5 0.5 m2 m4
foreach {a b index} {0 1 0 1 2 1} {
    lassign [end_of [lindex $bleed $a] $index] x ya
    lassign [end_of [lindex $bleed $b] $index] x yb
    rect m2 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
}
lassign [end_of [lindex $bleed 2] 0] x y
cstack $x $y 0.5 0.5 m2 m3
foreach x [list 0 [expr {$link_w - 2.5}]] {
    rect m3 $x 6.0 [expr {$x + 2.5}] [expr {$caps_y + 1.0}]
}
rect m3 [expr {$link_w - 2.5}] [expr {$caps_top - 1.0}] $link_w [expr {$y + 0.5}]
set res_y [expr {$caps_top + 17.0}]
set item [list XRS res_high_po_5p73 {l 4 guard 0} {G L} turn]
lassign [generate $item] w h
put XRS $mid $res_y $w $h
set terms [terminals $item $mid $res_y]
lassign [end_of $terms 1] x y
rect m2 [expr {$x - 0.13}] [expr {$caps_top + 2.0}] [expr {$x + 0.13}] $y
cstack $x [expr {$caps_top + 2.0}] 0.5 0.5 m2 m4
lassign [end_of $terms 0] x y
set gate_pin [list $x [expr {$y + 2.0}]]
rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [lindex $gate_pin 1]
cstack {*}$gate_pin 0.6 0.6 m2 m4

# ---------------------------------------------------------------------------
# the array: four cores mirrored about both axes with their inner corners at the centre,
# and the four links across the gaps between them, each turned to run from its A core to
# its B core with its switches at the centre

load ciera_array
proc bounds {cell} {
    load $cell
    select top cell
    return [lmap v [box values] { expr {$v / $::scale} }]
}
# places a cell so that its own point (u, v) lands on (x, y)
proc place_at {cell use orient u v x y} {
    lassign [bounds $cell] x1 y1 x2 y2
    lassign [at [list $orient 0 0 $x1 $y1 [expr {$x2 - $x1}] [expr {$y2 - $y1}]] $u $v] px py
    return [place $cell $use $orient [expr {$x - $px}] [expr {$y - $py}] ciera_array]
}
set half [expr {$link_w / 2}]
set cores {}
foreach index {0 1 2 3} orient {none sideways both upsidedown} sx {-1 1 1 -1} sy {1 1 -1 -1} {
    lappend cores [place_at ciera_core XCORE$index $orient $right_edge 0 [expr {$sx * $half}] [expr {$sy * $half}]]
}
set links {}
foreach name {01 12 23 30} orient {none cw both ccw} sx {-1 1 1 -1} sy {1 1 -1 -1} {
    lappend links [place_at ciera_link XLINK$name $orient 0 0 [expr {$sx * $half}] [expr {$sy * $half}]]
}
load ciera_array

proc pin {name layer x y} {
    centred $layer $x $y 0.8 0.8
    label_at $name $layer $x $y
}
# a point of the control cell, in the array
proc control {core u v} { at $core {*}[at $::ctl_at $u $v] }

# inductor pins on each side's plane, at the middle of its capacitors
set middle [expr {($field + $field_top) / 2}]
foreach core $cores index {0 1 2 3} {
    foreach net {P N} sign {-1 1} {
        lassign [at $core [expr {$sign * -$column_x}] $middle] x y
        centred m5 $x $y 2.0 2.0
        label_at $net$index m5 $x $y 20.0 2.0
    }
    lassign [at $core $tail_line [expr {$core_top - 0.5}]] x y
    pin TAIL$index m3 $x $y
    foreach net {CEN B2 B1 B0} name [list CEN$index B${index}2 B${index}1 B${index}0] {
        lassign [control $core [dict get $ctl_spine $net] [expr {$ctl_h - 0.5}]] x y
        pin $name m4 $x $y
    }
}
foreach link $links name {01 12 23 30} {
    lassign [at $link {*}$gate_pin] x y
    pin G$name m4 $x $y
}

# shared nets: metal 5 straps past the outer edges join each pair of cores, and metal 4
# lines down the left edge join the two straps
lassign [at [lindex $cores 0] 0 $core_top] - top
set outer_x [lindex [at [lindex $cores 0] [expr {[lindex $rail 0] - 3.0}] 0] 0]
set k 0
foreach net {VDD VG VTUNE SLEEP VSS} {
    # VSS carries two cores' tails on a 6 um strap, the others a 1.7 um one
    set strap [expr {$net eq "VSS" ? 6.0 : 1.7}]
    set y [expr {$top + 3.0 + 3.5 * $k + ($strap - 1.7) / 2}]
    set x_line [expr {$outer_x - 2.0 - 2.0 * $k}]
    foreach pair {{0 1} {3 2}} sign {1 -1} {
        set xs {}
        foreach index $pair {
            set core [lindex $cores $index]
            if {$net eq "VSS"} {
                lassign [at $core [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}] $core_top] x yedge
                set w 6.0
            } else {
                lassign [control $core [dict get $ctl_spine $net] $ctl_h] x yedge
                set w 1.3
            }
            rect m4 [expr {$x - $w / 2}] $yedge [expr {$x + $w / 2}] [expr {$sign * $y}]
            cstack $x [expr {$sign * $y}] [expr {max($w, 1.7)}] $strap m4 m5
            lappend xs $x
        }
        lappend xs $x_line
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.85}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.85}]
        rect m5 $x1 [expr {$sign * $y - $strap / 2}] $x2 [expr {$sign * $y + $strap / 2}]
        # each strap is labelled along its length
        label_at $net m5 [expr {($x1 + $x2) / 2}] [expr {$sign * $y}] [expr {$x2 - $x1 - 1.0}] [expr {$strap - 0.4}]
    }
    if {$net eq "VSS"} {
        # the cores' ground rails also meet across the horizontal gap at the outer edges
        foreach pair {{0 3} {1 2}} {
            lassign [at [lindex $cores [lindex $pair 0]] [lindex $rail 0] $gnd_lo] xa ya
            lassign [at [lindex $cores [lindex $pair 1]] [lindex $rail 1] $gnd_lo] xb yb
            stack $xa $ya $xb $yb m4 m5
        }
    } else {
        rect m4 [expr {$x_line - 0.65}] [expr {-$y}] [expr {$x_line + 0.65}] $y
        cstack $x_line $y 1.7 1.7 m4 m5
        cstack $x_line [expr {-$y}] 1.7 1.7 m4 m5
    }
    incr k
}

select top cell
port makeall
writeall force
gds write ciera_array.gds
