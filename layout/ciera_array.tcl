# ciera_array: four LC cores in 2x2 around the coupling ring, from the kit's device generators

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

# vias with the pads that Magic's rules ask for
proc via1 {x y} { centred m1 $x $y 0.26 0.32; centred m2 $x $y 0.26 0.32; centred via1 $x $y 0.26 0.26 }
proc via2 {x y} { centred m2 $x $y 0.28 0.38; centred m3 $x $y 0.34 0.34; centred via2 $x $y 0.28 0.28 }
proc via3 {x y} { centred m3 $x $y 0.32 0.38; centred m4 $x $y 0.34 0.34; centred via3 $x $y 0.32 0.32 }
proc via4 {x y} { centred m4 $x $y 1.3 1.3; centred m5 $x $y 1.6 1.6; centred via4 $x $y 1.18 1.18 }

# ---------------------------------------------------------------------------
# device placement
#
# An item is {name type params nets flip}. MOSFET nets are D G S (B with a guard ring),
# resistor nets top and bottom, MIM nets top plate and bottom plate.

proc kind {type} {
    if {[string match *cap_mim* $type]} { return mim }
    if {[string match *res_* $type]} { return res }
    return mos
}

proc generate {item} {
    lassign $item name type params nets flip
    # generated apart, because Magic refuses two equal cells on one spot
    incr ::staged
    box [grid [expr {-2000.0 - 100 * $::staged}]] 0 [grid [expr {-2000.0 - 100 * $::staged}]] 0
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

# Draws a device's own straps and returns its terminals as {net up|down x y layer}.
proc terminals {item cx cy} {
    lassign $item name type params nets flip
    set f [expr {$flip eq "1" ? -1 : 1}]
    set p [dict create {*}$params]
    set result {}
    switch [kind $type] {
        mim {
            # the generator's top plate centre and bottom plate strip, from the device's centre
            set s [expr {double([dict get $p w])}]
            lassign $nets top bottom
            lappend result [list $top up [expr {$cx - $f * 0.73}] [expr {$cy + $s / 2 - 1.5}] m4]
            lappend result [list $bottom down [expr {$cx + $f * ($s / 2 + 0.67)}] [expr {$cy - $s / 2}] m4s]
        }
        res {
            # a long resistor may lie turned, its top end then to the right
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
            # finger pitch as the generator draws it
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
            # bulk on the guard ring's top side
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

# ---------------------------------------------------------------------------
# rows, channels and spines
#
# Every cell is drawn as rows of generated devices. A terminal leaves its device on metal 2
# (metal 4 for a MIM plate) straight up or down into the channel beside its row, where each
# net has one metal 3 trunk. The trunks of a net that reaches several channels, or is a port,
# meet on a metal 4 spine at the cell's side or on its axis.

set gap 2.5
set pitch 1.0
set margin 1.5
# Tank nets run beside their rows; they and the ground that returns the tank current get
# 1.2 um trunks on a double pitch.
set tank {P N PA PB NA NB}
set wide [concat $tank VSS]

# Places the rows of one cell from the bottom up and wires them. A net gets a spine when it
# reaches several channels or is a port; sides maps a net to its spine's column and width
# (default: left, 0.6 um), or to its offset from the axis. Ports reach the cell's top edge,
# and the nets in bottom run from its bottom edge to at least reach. No MIM comes within
# clear of the axis, and the axis lies at least room from the left spines. Returns the
# cell's width, height and spines.
proc build {rows sides ports bottom {clear 0} {reach 0} {room 0}} {
    global gap pitch margin

    # rows and channels, bottom up; x is kept from the row's centre for now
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

        # No MIM on the axis, where the tank spines run on metal 4: the items on each side of
        # it move out together, so a mirrored row stays mirrored.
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
            if {$clear > 0 && [kind [lindex $item 1]] eq "mim" && abs($offset) < $w / 2 + $clear} {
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

        # tank nets first, beside the row
        foreach name {down_nets up_nets} {
            set nets [set $name]
            set first [lmap n $nets { if {$n ni $::tank} continue; set n }]
            set $name [concat $first [lmap n $nets { if {$n in $::tank} continue; set n }]]
        }
        set ydown [expr {$y + $margin}]
        set cy [expr {round(($ydown + [span $down_nets] + $margin + $height / 2) * $::scale) / $::scale}]
        set yup [expr {$cy + $height / 2 + $margin}]
        set y [expr {$yup + [span $up_nets] + $margin}]
        lappend plan [list $row $sizes $offsets $cy $ydown [lreverse $down_nets] $yup $up_nets]
        foreach net [concat $down_nets $up_nets] { dict incr count $net }
    }
    set height $y

    # spine columns, and the tank spines on the axis
    set spine_x {}
    set widths {}
    set left 1.0
    set right 0.0
    set order [concat [dict keys $sides] [dict keys $count]]
    set seen {}
    foreach net $order {
        if {![dict exists $count $net] || $net in $seen} continue
        lappend seen $net
        if {[dict get $count $net] < 2 && $net ni $ports && $net ni $bottom} continue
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
    set inside [expr {max($half, $room)}]
    set width [expr {$left + 2.0 + $inside + $half + 2.0 + $right + 1.0}]
    set axis [expr {round(($left + 2.0 + $inside) * $::scale) / $::scale}]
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
                lassign [dict get $extent $net] lo hi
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
        lassign [dict get $extent $net] lo hi
        if {$net in $ports} { set hi $height }
        if {$net in $bottom} {
            set lo 0
            set hi [expr {max($hi, $reach)}]
        }
        rect m4 [expr {$x - $w / 2}] [expr {$lo - 0.2}] [expr {$x + $w / 2}] [expr {$hi + 0.2}]
    }
    return [list $width $height $spine_x]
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

# ---------------------------------------------------------------------------
# one core

set lvt "nfet_01v8_lvt"
set pair {w 5 l 0.15 nf 12 guard 1 viagt 100}
set dummy {w 5 l 0.15 nf 1 guard 1 viagt 100}
proc mim {name size top bottom {flip 0}} { list $name cap_mim_m3_1 [list w $size l $size] [list $top $bottom] $flip }
proc hpo {name l top bottom {turn 0}} { list $name res_high_po_0p35 [list l $l guard 0] [list $top $bottom] $turn }
proc small {name type w l d g s {b VSS}} {
    list $name $type [list w $w l $l nf 1 guard 1 viagt 100] [list $d $g $s $b] 0
}

# Cross-coupled pair in two rows, ABBA over BAAB, each unit a quarter of its device.
# The end fingers are dummies with every terminal at VSS.
set core_rows {}
lappend core_rows [list [list XMT nfet_01v8 {w 5 l 0.5 nf 100 guard 1 viagt 100} {S TAIL VSS VSS} 0]]
foreach {row order} {1 {A B B A} 2 {B A A B}} {
    set items [list [list XDL$row $lvt $dummy {VSS VSS VSS VSS} 0]]
    set unit 0
    foreach side $order {
        set nets [expr {$side eq "A" ? {P N S VSS} : {N P S VSS}}]
        lappend items [list XM${side}$row$unit $lvt $pair $nets [expr {$unit >= 2}]]
        incr unit
    }
    lappend items [list XDR$row $lvt $dummy {VSS VSS VSS VSS} 1]
    lappend core_rows $items
}

# fixed tank capacitors and the start kick, mirrored about the core's axis
lappend core_rows [list [mim XKICK 3 KICK P] [mim XCFP2 14.5 P VSS] [mim XCFP1 14.5 P VSS] \
    [mim XCFP0 14.5 P VSS] [mim XCFN0 14.5 N VSS 1] [mim XCFN1 14.5 N VSS 1] \
    [mim XCFN2 14.5 N VSS 1] [mim XKBAL 3 N VSS 1]]

# bank bits: P half, switch on the axis, N half
foreach {bit units} {2 4 1 2 0 1} {
    set items [list [hpo XRP$bit 20 PA$bit BIAS$bit] [small XPP$bit nfet_01v8 1 0.15 PA$bit G$bit VSS]]
    for {set u [expr {$units - 1}]} {$u >= 0} {incr u -1} { lappend items [mim XC${bit}P$u 8.35 P PA$bit] }
    lappend items [list XS$bit $lvt [list w 5 l 0.15 nf [expr {4 * $units}] guard 1 viagt 100] [list PA$bit G$bit NA$bit VSS] 0]
    for {set u 0} {$u < $units} {incr u} { lappend items [mim XC${bit}N$u 8.35 N NA$bit 1] }
    lappend items [small XPN$bit nfet_01v8 1 0.15 NA$bit G$bit VSS] [hpo XRN$bit 20 NA$bit BIAS$bit]
    lappend core_rows $items
}

# varactor coupling capacitors, then the varactor pair with its gate bias
lappend core_rows [list [mim XCCP2 24.5 P VP] [mim XCCP1 24.5 P VP] [mim XCCP0 24.5 P VP] \
    [mim XCCN0 24.5 N VN 1] [mim XCCN1 24.5 N VN 1] [mim XCCN2 24.5 N VN 1]]
lappend core_rows [list [hpo XRVP 4.5 VP VG] \
    [list XBVP nfet_01v8 {w 5 l 0.15 nf 2 guard 1 viagt 100} {VP HOLD VG VSS} 0] \
    [list XVP pfet_01v8 {w 5 l 0.5 nf 34 guard 1 viagt 100} {VTUNE VP VTUNE VDDW} 0] \
    [list XVN pfet_01v8 {w 5 l 0.5 nf 34 guard 1 viagt 100} {VTUNE VN VTUNE VDDW} 1] \
    [list XBVN nfet_01v8 {w 5 l 0.15 nf 2 guard 1 viagt 100} {VN HOLD VG VSS} 1] [hpo XRVN 4.5 VN VG]]

# bank logic supply, varactor well feed, gate hold and kick driver
lappend core_rows [list [hpo XRDL 2 VDD VDDL] [small XBLL pfet_01v8 1 0.5 VSS SLEEP KL VDD] \
    [mim XCDL 15 VDDL VSS] [hpo XRDW 0.51 VDD VDDW] [small XBLW pfet_01v8 1 0.5 VSS SLEEP KW VDD] \
    [small XHN nfet_01v8 0.84 0.5 HOLD CEN VSS] [small XHP pfet_01v8 2 0.5 HOLD CEN VDDL VDDL] \
    [small XKBN nfet_01v8 1 0.15 KICKB HOLD VSS] [small XKBP pfet_01v8 2 0.15 KICKB HOLD VDDL VDDL] \
    [list XKDN nfet_01v8 {w 4 l 0.15 nf 2 guard 1 viagt 100} {KICK KICKB VSS VSS} 0] \
    [list XKDP pfet_01v8 {w 4 l 0.15 nf 4 guard 1 viagt 100} {KICK KICKB VDDL VDDL} 0]]
lappend core_rows [list [mim XCDW0 22.63 VDDW VSS] [mim XCDW1 22.63 VDDW VSS 1]]
lappend core_rows [list [hpo XRB0 60 G0 K0 turn] [hpo XRB1 60 G1 K1 turn]]
lappend core_rows [list [hpo XRB2 60 G2 K2 turn] [hpo XRDB 30 VDDL KL turn] [hpo XRWB 15 VDDW KW turn]]
lappend core_rows [list [hpo XRG0 8 BB0 G0] [hpo XRG1 8 BB1 G1] [hpo XRG2 8 BB2 G2]]

# bank bit drivers and plate bias
foreach bit {0 1 2} {
    lappend core_rows [list \
        [small XPD$bit nfet_01v8 0.42 0.15 BIAS$bit G$bit VSS] \
        [small XPV$bit nfet_01v8 0.42 0.15 BIAS$bit BL$bit VG] [mim XCB$bit 7 BIAS$bit VSS] \
        [small XIN$bit nfet_01v8 1.68 0.5 BN$bit B$bit VSS] [small XIP$bit pfet_01v8 4 0.5 BN$bit B$bit VDDL VDDL] \
        [small XJN$bit nfet_01v8 1.68 0.5 BB$bit BN$bit VSS] [small XJP$bit pfet_01v8 4 0.5 BB$bit BN$bit VDDL VDDL] \
        [small XKN$bit nfet_01v8 0.84 0.5 BL$bit BB$bit VSS] [small XKP$bit pfet_01v8 2 0.5 BL$bit BB$bit VDDL VDDL] \
        [mim XCN$bit 12 BN$bit VSS] [mim XCL$bit 7 BB$bit VSS] [small XBL$bit nfet_01v8 1 0.15 K$bit VG VSS]]
}

# ---------------------------------------------------------------------------
# one ring link: A is the core before it in the ring, B the one after

set link_rows [list \
    [list [list XMP $lvt {w 5 l 0.15 nf 24 guard 1 viagt 100} {PA L PB VSS} 0]] \
    [list [list XMN $lvt {w 5 l 0.15 nf 24 guard 1 viagt 100} {NA L NB VSS} 1]] \
    [list [list XRS res_high_po_5p73 {l 4 guard 0} {G L} 0] [mim XCA 25 L VSS] [mim XCB 25 L VSS]] \
    [list [mim XCC 25 L VSS] [mim XCD 25 L VSS]] \
    [list [list XRB res_high_po_0p69 {l 75 guard 0} {L VSS} turn]]]
# VSS and the gate line run between each side's N and P spines, to shield one from the other
set link_sides [dict create NA {left 2.0} VSS {left 1.3} PA {left 2.0} NB {right 2.0} G {right 0.6} PB {right 2.0}]

load ciera_link
# The tank spines stop 30 um into the link, and the cores' lines meet them there.
set link [build $link_rows $link_sides {G VSS} {NA PA PB NB} 0 30.0]

# ---------------------------------------------------------------------------
# the core cell

set core_ports {P N TAIL B2 B1 B0 VTUNE VG CEN SLEEP VDD VSS}
set core_sides [dict create P {-3.0 2.0} N {3.0 2.0}]
# The kick line falls by VDD as the core starts. Beside BIAS2 (18 fF) it pulled that node 0.14 V
# below VSS at ff_hot, so it runs between the VSS and VDD spines; at the right edge its trunk
# crossed the N half and took a quarter of the kick back. Each plate bias spine runs between its
# own two plates, whose swings cancel on it, and the tail line, which steps by 0.8 V as the core
# starts or stops, runs alone at the right edge.
dict set core_sides VSS {left 1.3}
dict set core_sides KICK {left 0.6}
foreach net {VDD VG VTUNE SLEEP} { dict set core_sides $net {left 1.3} }
foreach net {S PA2 BIAS2 NA2 PA1 BIAS1 NA1 PA0 BIAS0 NA0} { dict set core_sides $net {left 0.6} }
dict set core_sides TAIL {right 0.6}

# The side links reach from the core's axis towards its outer edge, and must clear the
# supply spines there.
set reach_in 14.0
load ciera_core
set core [build $core_rows $core_sides $core_ports {P N VSS VDD VG VTUNE SLEEP} 6.0 0 \
    [expr {[lindex $link 1] - $reach_in + 4.0}]]

# ---------------------------------------------------------------------------
# the array

load ciera_array

# Places a cell with its bounding box's lower left at (x, y), turned or mirrored, and returns
# what `at` needs to map the cell's own coordinates to the array's.
proc place {cell use orient x y} {
    load $cell
    select top cell
    lassign [lmap v [box values] { expr {$v / $::scale} }] x1 y1 x2 y2
    load ciera_array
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
proc label_at {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

lassign $core - core_h core_spine
lassign $link - - link_spine
proc size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / $::scale}] [expr {($y2 - $y1) / $::scale}]]
}
lassign [size ciera_core] cw ch
lassign [size ciera_link] link_w link_h
load ciera_array

# Cores in 2x2, mirrored about both axes, inner corners at the centre. The gaps hold the
# links, with 3 um to the cores on each side.
set offset 3.0
set gx [expr {$link_w + 2 * $offset}]
set gy $gx
set cores {}
foreach index {0 1 2 3} orient {none sideways both upsidedown} \
    x [list [expr {-$gx / 2 - $cw}] [expr {$gx / 2}] [expr {$gx / 2}] [expr {-$gx / 2 - $cw}]] \
    y [list [expr {$gy / 2}] [expr {$gy / 2}] [expr {-$gy / 2 - $ch}] [expr {-$gy / 2 - $ch}]] {
    lappend cores [place ciera_core XCORE$index $orient $x $y]
}
proc spine {core net v} {
    global core_spine
    at $core [dict get $core_spine $net] $v
}

# Links, each turned to run from its A core to its B core. The links across the side gaps
# sit on the cores' axes, where the tank spines end.
set axis_local [expr {([dict get $core_spine P] + [dict get $core_spine N]) / 2}]
set upper [lindex [at [lindex $cores 1] $axis_local 0] 0]
set lower [lindex [at [lindex $cores 0] $axis_local 0] 0]
set links {}
foreach name {01 12 23 30} orient {none cw both ccw} \
    x [list [expr {-$gx / 2 + $offset}] [expr {$upper - $reach_in}] [expr {-$gx / 2 + $offset}] [expr {$lower - $link_h + $reach_in}]] \
    y [list [expr {$gy / 2 + $offset}] [expr {-$gy / 2 + $offset}] [expr {-$gy / 2 - $link_h - $offset}] [expr {-$gy / 2 + $offset}]] {
    lappend links [place ciera_link XLINK$name $orient $x $y]
}
proc link_bar {link net v} {
    global link_spine
    at $link [dict get $link_spine $net] $v
}
proc pin {name x y} {
    centred m4 $x $y 0.6 1.0
    label_at $name m4 $x $y
}

# Tank nodes into the links: across the upper and lower gaps on metal 5, low over the
# cores' pair rows; into the side links straight down the spines, N on metal 4 and P on
# metal 5 over it.
foreach link $links ends {{0 1} {1 2} {2 3} {3 0}} {
    foreach side {A B} index $ends {
        set core [lindex $cores $index]
        if {[lindex $link 0] in {none both}} {
            foreach net {N P} v {8 18} {
                lassign [link_bar $link $net$side $v] xl yl
                set xc [lindex [spine $core $net 0] 0]
                rect m5 $xc [expr {$yl - 0.8}] $xl [expr {$yl + 0.8}]
                via4 $xc $yl
                via4 $xl $yl
            }
        } else {
            lassign [spine $core N -0.2] xc yc
            set yl [lindex [link_bar $link N$side 0] 1]
            rect m4 [expr {$xc - 1.0}] $yc [expr {$xc + 1.0}] $yl
            lassign [spine $core P 1.5] xc yc
            set yl [lindex [link_bar $link P$side 0] 1]
            rect m5 [expr {$xc - 0.8}] $yc [expr {$xc + 0.8}] $yl
            via4 $xc $yc
            via4 $xc $yl
        }
    }
}

# Supplies and shared inputs: metal 5 straps above and below the array join the upper
# and lower core pairs, and metal 4 bridges across the side gaps join each column.
set reach [expr {$gy / 2 + $ch + 4.0}]
set k 0
foreach net {VSS VDD VG VTUNE SLEEP} {
    set ytop [expr {$reach + 3.5 * $k}]
    foreach pair {{0 1} {3 2}} sign {1 -1} {
        set y [expr {$sign * $ytop}]
        set xs {}
        foreach index $pair {
            lassign [spine [lindex $cores $index] $net $core_h] x yedge
            rect m4 [expr {$x - 0.65}] $yedge [expr {$x + 0.65}] $y
            via4 $x $y
            lappend xs $x
        }
        rect m5 [expr {[lindex $xs 0] - 0.8}] [expr {$y - 0.8}] [expr {[lindex $xs 1] + 0.8}] [expr {$y + 0.8}]
        if {$sign == 1} { label_at $net m5 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}] $y }
    }
    foreach pair {{0 3} {1 2}} {
        lassign [spine [lindex $cores [lindex $pair 0]] $net -0.2] x y1
        lassign [spine [lindex $cores [lindex $pair 1]] $net -0.2] x y2
        rect m4 [expr {$x - 0.65}] $y1 [expr {$x + 0.65}] $y2
    }
    incr k
}

# link ground: up or down to the straps, or sideways on metal 5 to the bridges
foreach link $links name {01 12 23 30} bridge {- 1 - 0} {
    lassign [link_bar $link VSS [expr {$link_h - 0.5}]] x y
    switch [lindex $link 0] {
        none { rect m4 [expr {$x - 0.65}] $y [expr {$x + 0.65}] $reach; via4 $x $reach }
        both { rect m4 [expr {$x - 0.65}] $y [expr {$x + 0.65}] [expr {-$reach}]; via4 $x [expr {-$reach}] }
        default {
            set xb [lindex [spine [lindex $cores $bridge] VSS 0] 0]
            rect m5 $x [expr {$y - 0.8}] $xb [expr {$y + 0.8}]
            via4 $x $y
            via4 $xb $y
        }
    }
    lassign [link_bar $link G [expr {$link_h - 1.0}]] x y
    pin G$name $x $y
}

# core ports at the outer edge
foreach core $cores index {0 1 2 3} {
    foreach net {P N TAIL CEN} {
        lassign [spine $core $net [expr {$core_h - 1.0}]] x y
        pin $net$index $x $y
    }
    foreach bit {2 1 0} {
        lassign [spine $core B$bit [expr {$core_h - 1.0}]] x y
        pin B$index$bit $x $y
    }
}

select top cell
port makeall
writeall force
gds write ciera_array.gds
