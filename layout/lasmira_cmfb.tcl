# lasmira_cmfb: IF common-mode loop, its resistor array, pair, bias units and MIM caps

# ---- drawing helpers ----
proc ongrid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# via1 on a metal1 strip, with the wider metal1 patch that via.5a wants
proc via1 {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# tap strip, p or n, metal1 as wide as the strip so that strips butting it join
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] [expr {$x2 - 0.18}] [expr {$y2 - 0.18}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] [expr {$x2 - 0.18}] [expr {$y2 - 0.18}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
}

proc pin {net layer x y} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $net c $layer
    port make
}

proc netlabel {net layer x y} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $net c $layer
}

# a generator cell centred on x y
proc place {device name x y args} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] box_x1 box_y1 box_x2 box_y2
    move e [ongrid [expr {$x - ($box_x1 + $box_x2) / 2.0}]]um
    move n [ongrid [expr {$y - ($box_y1 + $box_y2) / 2.0}]]um
    select clear
}

# ---- finger order, as in lasmira_bias ----
# fingers {gate outer inner} into one diffusion {gates strips}; each finger must share a
# strip with the one before it
proc chain {fingers} {
    lassign [lindex $fingers 0] gate first second
    set next [lrange [lindex $fingers 1] 1 2]
    if {$first in $next && $second ni $next} { lassign [list $second $first] first second }
    set gates [list $gate]; set strips [list $first $second]
    foreach finger [lrange $fingers 1 end] {
        lassign $finger gate first second
        if {[lindex $strips end] eq $first} {
            lappend strips $second
        } elseif {[lindex $strips end] eq $second} {
            lappend strips $first
        } else {
            error "finger $finger shares no strip"
        }
        lappend gates $gate
    }
    return [list $gates $strips]
}

# ---- rows, as in lasmira_bias ----
# An island is {name w l gates strips}: one generator device, w per finger. name "dummy"
# marks an end dummy. Gate contacts are on top only; gate lines run above the row and
# source and drain strips run down to metal2 bands, or to the tap strip for a supply.
proc pitch {l} { expr {$l + 0.29} }

# the instance's box reaches this far below the channel: the poly end, and in a pfet
# the n-well around it
proc margin {type} { expr {$type eq "n" ? 0.13 : 0.31} }

proc plan {type islands x0 gap} {
    set x $x0
    set strips {}; set pads {}; set placed {}
    set index 0
    foreach island $islands {
        lassign $island name w l gates nets
        set nf [llength $gates]
        if {$l < 0.25 && $nf > 1} { error "$name: at l $l the generator alternates its gate contacts" }
        if {[llength $nets] != $nf + 1} { error "$name: $nf fingers need [expr {$nf + 1}] strips" }
        set p [pitch $l]
        set middle [expr {$x + $nf * $p / 2.0 + 0.145}]
        set h [expr {$w / 2.0}]
        set half [expr {max($l / 2.0 - 0.02, $type eq "n" ? 0.145 : 0.155)}]
        set dummy [expr {$name eq "dummy" ? ($index == 0 ? "l" : "r") : ""}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend strips [list [lindex $nets $i] [expr {$middle + ($i - $nf / 2.0) * $p}] $h $name]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend pads [list [lindex $gates $i] [expr {$middle + ($i + 0.5 - $nf / 2.0) * $p}] \
                              $h $l $half $name]
        }
        lappend placed [list $name $w $l $nf $middle $dummy]
        set x [expr {$x + $nf * $p + 0.29 + $gap}]
        incr index
    }
    return [dict create strips $strips pads $pads islands $placed x0 $x0 \
                x1 [expr {$x - $gap}] type $type]
}

# a plan moved to start at x0
proc shift {plan x0} {
    set dx [expr {$x0 - [dict get $plan x0]}]
    set out $plan
    dict set out strips [lmap s [dict get $plan strips] { lset s 1 [expr {[lindex $s 1] + $dx}]; set s }]
    dict set out pads [lmap s [dict get $plan pads] { lset s 1 [expr {[lindex $s 1] + $dx}]; set s }]
    dict set out islands [lmap s [dict get $plan islands] { lset s 4 [expr {[lindex $s 4] + $dx}]; set s }]
    dict set out x0 $x0
    dict set out x1 [expr {[dict get $plan x1] + $dx}]
    return $out
}

proc centred {plan centre} {
    shift $plan [expr {$centre - ([dict get $plan x1] - [dict get $plan x0]) / 2.0}]
}

# band levels below the row, first fit along x; returns {net level ...}
proc pack {plan supplies} {
    set spans {}
    foreach strip [dict get $plan strips] {
        lassign $strip net x
        if {$net in $supplies} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set levels {}; set taken {}
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] x1 x2
        set level 0
        while 1 {
            set free 1
            foreach {other span} $taken {
                lassign $span level_other o1 o2
                if {$level_other == $level && $x1 - 1.0 < $o2 && $o1 - 1.0 < $x2} { set free 0 }
            }
            if {$free} break
            incr level
        }
        dict set levels $net $level
        lappend taken $net [list $level $x1 $x2]
    }
    return $levels
}

# draw a planned row with its channels centred on yc
proc row {name plan yc} {
    set type [dict get $plan type]
    set device sky130::sky130_fd_pr__[expr {$type eq "n" ? "nfet" : "pfet"}]_01v8
    set index 0
    foreach island [dict get $plan islands] {
        lassign $island device_name w l nf middle
        set cell ${name}_${device_name}_$index
        box [ongrid $middle]um [ongrid $yc]um [ongrid $middle]um [ongrid $yc]um
        magic::gencell $device $cell w $w l $l nf $nf guard 0 full_metal 1 topc 1 botc 0
        lassign [box values] box_x1 box_y1 box_x2 box_y2
        select cell $cell
        move e [ongrid [expr {$middle - ($box_x1 + $box_x2) / 2.0}]]um
        move n [ongrid [expr {$yc - $w / 2.0 - [margin $type] - $box_y1}]]um
        select clear
        incr index
    }
    dict set plan yc $yc
    return $plan
}

# top of the gate contacts, metal1 and local interconnect {m1_y1 m1_y2 li_y1 li_y2}
proc padys {plan h} {
    set y [expr {[dict get $plan yc] + $h}]
    if {[dict get $plan type] eq "n"} { set near {0.16 0.39 0.19 0.36} } else { set near {0.205 0.435 0.235 0.405} }
    lmap d $near { expr {$y + $d} }
}

proc hmax {plan} {
    set h 0
    foreach strip [dict get $plan strips] { set h [expr {max($h, [lindex $strip 2])}] }
    return $h
}

# y of a gate line level above the row {y1 y2}
proc level_y {plan level} {
    set top [lindex [padys $plan [hmax $plan]] 1]
    set y1 [expr {$top + 0.25 + $level * 0.55}]
    return [list $y1 [expr {$y1 + 0.3}]]
}

# joins one gate pad to the line at level: metal1 for level 0, local interconnect
# under level 0 for level 1
proc tie {plan pad level} {
    lassign $pad net x h l half
    lassign [padys $plan $h] m1_y1 m1_y2 li_y1 li_y2
    lassign [level_y $plan $level] y1 y2
    if {$level == 0} {
        set half [expr {min($half, 1.0)}]
        rect m1 [expr {$x - $half}] $m1_y1 [expr {$x + $half}] $y2
    } else {
        rect m1 [expr {$x - $half}] $m1_y1 [expr {$x + $half}] [expr {$m1_y2 + 0.1}]
        set li_half [expr {max($l / 2.0, 0.17)}]
        set y [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x - $li_half}] $li_y1 [expr {$x + $li_half}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# gate line {net level} over every pad of net, carried on to x1 x2 where given;
# returns {x1 x2 y1 y2}
proc gateline {plan net level {reach {}}} {
    set pads {}
    foreach pad [dict get $plan pads] { if {[lindex $pad 0] eq $net} { lappend pads $pad } }
    if {![llength $pads]} { error "no $net pads" }
    set xs [lsort -real [lmap pad $pads { lindex $pad 1 }]]
    set half [lindex [lindex $pads 0] 4]
    set x1 [expr {[lindex $xs 0] - $half}]
    set x2 [expr {[lindex $xs end] + $half}]
    if {[llength $reach]} {
        set x1 [expr {min($x1, [lindex $reach 0])}]
        set x2 [expr {max($x2, [lindex $reach 1])}]
    }
    lassign [level_y $plan $level] y1 y2
    rect m1 $x1 $y1 $x2 $y2
    foreach pad $pads { tie $plan $pad $level }
    return [list $x1 $x2 $y1 $y2]
}

# end dummies: gate to the outer strip
proc dummies {plan} {
    foreach island [dict get $plan islands] {
        lassign $island name w l nf middle side
        if {$side eq ""} continue
        set p [pitch $l]
        set h [expr {$w / 2.0}]
        set outer [expr {$side eq "l" ? $middle - $p / 2.0 : $middle + $p / 2.0}]
        lassign [padys $plan $h] m1_y1 m1_y2
        set half [expr {max($l / 2.0 - 0.02, [dict get $plan type] eq "n" ? 0.145 : 0.155)}]
        rect m1 [expr {$outer - 0.115}] [expr {[dict get $plan yc] + $h - 0.2}] \
            [expr {$outer + 0.115}] $m1_y2
        rect m1 [expr {min($outer - 0.115, $middle - $half)}] $m1_y1 \
            [expr {max($outer + 0.115, $middle + $half)}] $m1_y2
    }
}

# strips down: supplies to the tap strip whose top is at tap_top, signals to their band;
# reach {net {x1 x2}} carries a band on. Returns {net {x1 x2 y1 y2} ...}.
proc bands {plan levels supplies tap_top {reach {}}} {
    set yc [dict get $plan yc]
    set bottom [expr {$yc - [hmax $plan]}]
    set out {}
    foreach strip [dict get $plan strips] {
        lassign $strip net x h
        set top [expr {$yc - $h + 0.1}]
        if {$net in $supplies} {
            rect m1 [expr {$x - 0.115}] [expr {$tap_top - 0.2}] [expr {$x + 0.115}] $top
            continue
        }
        set y2 [expr {$bottom - 0.3 - [dict get $levels $net] * 0.6}]
        set y1 [expr {$y2 - 0.4}]
        rect m1 [expr {$x - 0.115}] [expr {$y1 + 0.04}] [expr {$x + 0.115}] $top
        via1 $x [expr {$y1 + 0.04}] [expr {$y2 - 0.04}]
        if {[dict exists $out $net]} {
            lassign [dict get $out $net] x1 x2
            dict set out $net [list [expr {min($x1, $x - 0.2)}] [expr {max($x2, $x + 0.2)}] $y1 $y2]
        } else {
            dict set out $net [list [expr {$x - 0.2}] [expr {$x + 0.2}] $y1 $y2]
        }
    }
    foreach {net band} $reach {
        lassign [dict get $out $net] x1 x2 y1 y2
        lassign $band r1 r2
        dict set out $net [list [expr {min($x1, $r1)}] [expr {max($x2, $r2)}] $y1 $y2]
    }
    foreach {net band} $out {
        lassign $band x1 x2 y1 y2
        foreach {other band_other} $out {
            lassign $band_other o1 o2 oy1
            if {$other ne $net && abs($oy1 - $y1) < 0.01 && $x1 - 0.3 < $o2 && $o1 - 0.3 < $x2} {
                error "bands $net and $other meet"
            }
        }
        rect m2 $x1 $y1 $x2 $y2
    }
    return $out
}

# a row's band zone, from the top of the tap strip below to the lowest channel edge
proc depth {levels} {
    set n 0
    foreach {net level} $levels { set n [expr {max($n, $level + 1)}] }
    return [expr {$n ? 0.4 + $n * 0.6 : 0.5}]
}

# ---- drops and lanes ----
# A drop joins a band (m2), a line or pad (m1) or a plate (m3) at x, y to metal3; its
# metal3 then runs straight to the net's metal4 lane, or to the net's other drops on the
# same x when the net has no lane.
proc drop {net layer x y} {
    global drops
    if {$layer eq "m1"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    if {$layer in {m1 m2}} {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    lappend drops($net) [list $x $y]
}

# Every metal3 and metal4 piece, and each fixed piece {net layer x1 y1 x2 y2}, is checked
# against the other nets' before it is drawn; ports' lanes run on to the right edge.
proc lanes {lane_ys ports edge {fixed {}}} {
    global drops
    set m3 {}; set m4 {}
    foreach net [array names drops] {
        set xs [lmap d $drops($net) { lindex $d 0 }]
        set ys [lmap d $drops($net) { lindex $d 1 }]
        if {[dict exists $lane_ys $net]} {
            set lane [dict get $lane_ys $net]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {$net in $ports ? $edge : [tcl::mathfunc::max {*}$xs] + 0.3}]
            lappend m4 [list $net $x1 [expr {$lane - 0.3}] $x2 [expr {$lane + 0.3}]]
            foreach d $drops($net) {
                lassign $d x y
                lappend m3 [list $net [expr {$x - 0.3}] [expr {min($y, $lane) - 0.3}] \
                                [expr {$x + 0.3}] [expr {max($y, $lane) + 0.3}]]
                rect via3 [expr {$x - 0.16}] [expr {$lane - 0.16}] [expr {$x + 0.16}] [expr {$lane + 0.16}]
            }
        } else {
            set x [lindex $xs 0]
            foreach other $xs { if {abs($other - $x) > 0.001} { error "$net: drops on x $xs and no lane" } }
            lappend m3 [list $net [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
                            [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]]
        }
    }
    foreach piece $fixed {
        lassign $piece net layer
        if {$layer eq "m3"} { lappend m3 [list $net {*}[lrange $piece 2 end]] }
        if {$layer eq "m4"} { lappend m4 [list $net {*}[lrange $piece 2 end]] }
    }
    set clashes {}
    foreach {layer pieces} [list m3 $m3 m4 $m4] {
        set n [llength $pieces]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $pieces $i] a ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $pieces $j] b bx1 by1 bx2 by2
                if {$a eq $b} continue
                if {$ax1 - 0.3 < $bx2 && $bx1 - 0.3 < $ax2 && $ay1 - 0.3 < $by2 && $by1 - 0.3 < $ay2} {
                    lappend clashes "$layer $a [format {%.2f %.2f %.2f %.2f} $ax1 $ay1 $ax2 $ay2] against $b [format {%.2f %.2f %.2f %.2f} $bx1 $by1 $bx2 $by2]"
                }
            }
        }
    }
    if {[llength $clashes]} { puts [join $clashes \n]; error "[llength $clashes] clashes" }
    foreach {layer pieces} [list m3 $m3 m4 $m4] {
        foreach piece $pieces { rect $layer {*}[lrange $piece 1 end] }
    }
}
# ---- resistor array ----
# One generator device of 16 bars at the pitch below, the outer two dummies. Each bar is
# {name bottom top}; strings of bars join end to end through metal2 tracks above and
# below the array.
set res_pitch 1.17
set bars {
    {dummy vss vss} {xrr1 vdd top1} {xrsp1 ifp sensep1} {xrb2 shift2 shift1}
    {xrr2 ref top1} {xrb1 sense shift1} {xrsp2 sense sensep1} {xrr3 ref bottom1}
    {xrr4 bottom2 bottom1} {xrsn2 sense sensen1} {xrb3 shift2 shift3} {xrr5 bottom2 bottom3}
    {xrb4 sense_foot shift3} {xrsn1 ifn sensen1} {xrr6 ref_foot bottom3} {dummy vss vss}}

# tracks of one end: nets on two bars or more get a track each, first fit in levels
# away from the array; returns {net {x1 x2 y1 y2} ...}
proc tracks {xs nets pad_edge direction} {
    set spans {}
    foreach x $xs net $nets {
        if {$net eq "vss" || [llength [lsearch -all $nets $net]] < 2} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set out {}; set taken {}
    foreach net [dict keys $spans] {
        lassign [dict get $spans $net] x1 x2
        set level 0
        while 1 {
            set free 1
            foreach {level_other o1 o2} $taken {
                if {$level_other == $level && $x1 - 1.0 < $o2 && $o1 - 1.0 < $x2} { set free 0 }
            }
            if {$free} break
            incr level
        }
        lappend taken $level $x1 $x2
        set near [expr {$pad_edge + $direction * (0.3 + $level * 0.8)}]
        set far [expr {$near + $direction * 0.4}]
        set y1 [expr {min($near, $far)}]; set y2 [expr {max($near, $far)}]
        foreach x $xs other $nets {
            if {$other ne $net} continue
            rect m1 [expr {$x - 0.15}] [expr {$pad_edge - $direction * 0.3}] [expr {$x + 0.15}] \
                [expr {$direction > 0 ? $y2 - 0.04 : $y1 + 0.04}]
            via1 $x [expr {$y1 + 0.04}] [expr {$y2 - 0.04}]
        }
        rect m2 [expr {$x1 - 0.2}] $y1 [expr {$x2 + 0.2}] $y2
        dict set out $net [list [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y1 $y2]
    }
    return $out
}

# ---- the cell ----
load lasmira_cmfb
units microns
drc off

# ---- plans ----
# bias line: diode, tail and sink fingers in one diffusion, each group centred on the row
set diode {line line vss}; set tail {line tail vss}; set sink {line ref vss}
set bias_fingers [list $diode $tail $tail $diode $diode $sink $sink $diode $diode $tail $tail $diode]
set plan_a [plan n [list {dummy 6 1 vss {vss vss}} [list bias 6 1 {*}[chain $bias_fingers]] \
    {dummy 6 1 vss {vss vss}}] 0 0.27]

# pair ABBA, then the power-down switches
set pair_fingers [list {sense mirror tail} {ref vbpa tail} {ref vbpa tail} {sense mirror tail}]
set plan_b [plan n [list {dummy 8 1 vss {vss vss}} [list pair 8 1 {*}[chain $pair_fingers]] \
    {dummy 8 1 vss {vss vss}}] 0 0.27]
set plan_s [plan n {{xpdl 2 0.15 pd {vss line}} {xpds 2 0.15 en {vss sense_foot}}
    {xpdr 2 0.15 en {vss ref_foot}}} 0 1.5]

# mirror load ABBA in its own well
set load_fingers [list {mirror mirror vdd} {mirror vbpa vdd} {mirror vbpa vdd} {mirror mirror vdd}]
set plan_l [plan p [list {dummy 4 1 vdd {vdd vdd}} [list load 4 1 {*}[chain $load_fingers]] \
    {dummy 4 1 vdd {vdd vdd}}] 0 0.27]

# bias copy and the pfet switches
set plan_c [plan p {{xmcopy 6.5 1 {vbp vbp} {vdd line vdd}} {xpdo 2 0.15 en {vdd vbpa}}
    {xpdm 2 0.15 en {vdd mirror}}} 0 1.5]

# ---- floor plan ----
# Left column: the IF caps at the bottom, the resistor array above them. Right column:
# the nfet rows, the two n-wells, then the loop's cap.
set res_left 1.8
set res_right [expr {$res_left + 15 * $res_pitch + 0.69}]
set strip_left [expr {$res_right + 1.26}]
set column_left [expr {$strip_left + 0.6}]
set centre [expr {$column_left + 1.8 + [dict get $plan_a x1] / 2.0}]
set cell_right [expr {2 * $centre - $column_left + 0.6}]

set cap_y 5.3
set res_bottom 12.0
set res_top [expr {$res_bottom + 53.46}]

set switch_gap 2.0
set row_b_width [expr {[dict get $plan_b x1] + $switch_gap + [dict get $plan_s x1]}]
set plan_b [shift $plan_b [expr {$centre - $row_b_width / 2.0}]]
set plan_s [shift $plan_s [expr {[dict get $plan_b x1] + $switch_gap}]]
set plan_a [centred $plan_a $centre]
set plan_l [centred $plan_l $centre]
set plan_c [centred $plan_c $centre]

set levels_a [pack $plan_a vss]
set levels_b [pack $plan_b vss]
set levels_s [pack $plan_s vss]
set levels_l [pack $plan_l vdd]
# row c's bands each on a level of their own, so that all three can run on to their verticals
set levels_c {line 0 vbpa 1 mirror 2}

# ---- nfet rows: pair and switches on the bottom edge, then the bias line ----
set yc_b [expr {0.6 + [depth $levels_b] + [hmax $plan_b]}]
set row_b [row b $plan_b $yc_b]
set row_s [row s $plan_s $yc_b]
set tap_a [expr {[lindex [level_y $row_b 1] 1] + 0.45}]
set yc_a [expr {$tap_a + 0.6 + [depth $levels_a] + [hmax $plan_a]}]
set row_a [row a $plan_a $yc_a]
set tap_top [expr {[lindex [level_y $row_a 0] 1] + 0.45}]
tap p $strip_left $tap_a $cell_right [expr {$tap_a + 0.6}]
tap p $strip_left $tap_top $cell_right [expr {$tap_top + 0.6}]

# ---- n-wells: mirror load, then the bias copy and switches ----
proc well {name plan levels bottom} {
    global strip_left cell_right
    set ring_bottom [expr {$bottom + 0.3}]
    set yc [expr {$ring_bottom + 0.6 + [depth $levels] + [hmax $plan]}]
    set placed [row $name $plan $yc]
    set ring_top [expr {[lindex [level_y $placed 0] 1] + 0.45}]
    set x1 [expr {$strip_left + 1.6}]
    set x2 [expr {$cell_right - 1.6}]
    ring n [expr {$x1 + 0.3}] $ring_bottom [expr {$x2 - 0.3}] [expr {$ring_top + 0.6}]
    rect nwell $x1 $bottom $x2 [expr {$ring_top + 0.9}]
    return [list $placed $ring_bottom [expr {$ring_top + 0.9}]]
}
lassign [well l $plan_l $levels_l [expr {$tap_top + 1.6}]] row_l ring_l well_l_top
set tap_wells [expr {$well_l_top + 1.0}]
tap p $strip_left $tap_wells $cell_right [expr {$tap_wells + 0.6}]
lassign [well c $plan_c $levels_c [expr {$tap_wells + 1.6}]] row_c ring_c well_c_top

# ---- resistors and caps ----
box [ongrid $res_left]um [ongrid $res_bottom]um [ongrid $res_left]um [ongrid $res_bottom]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xr w 0.69 l 49.3 nx 16 guard 0
set bar_xs {}
for {set i 0} {$i < 16} {incr i} { lappend bar_xs [expr {$res_left + 0.345 + $i * $res_pitch}] }

set cap_p [expr {$res_left + 4.3}]
set cap_n [expr {$res_left + 14.7}]
place sky130_fd_pr__cap_mim_m3_1 xcsp $cap_p $cap_y w 7 l 7
place sky130_fd_pr__cap_mim_m3_1 xcsn $cap_n $cap_y w 7 l 7
set cc_y [expr {$well_c_top + 2.7 + 9.2}]
set cc_x [expr {$cell_right - 1.2 - 9.93}]
place sky130_fd_pr__cap_mim_m3_1 xcc $cc_x $cc_y w 18 l 18
set cell_top [expr {max($res_top + 3.6, $cc_y + 9.2 + 1.2) + 0.6}]
ring p 0 0 $cell_right $cell_top
tap p $strip_left 0 [expr {$strip_left + 0.6}] $cell_top

# ---- gates, dummies, bands ----
# Each net of the right column has one metal3 vertical, at the x below; gate lines and
# bands are carried on to it where their own pads and strips stop short.
set x_sense 27.95; set x_tail 29.0; set x_mirror 32.0; set x_ref 33.0; set x_vbpa 34.0
set x_pd 35.9; set x_line 37.0; set x_en 38.2
proc at {x} { list [expr {$x - 0.3}] [expr {$x + 0.3}] }

foreach row {a b s l c} { dummies [set row_$row] }

set sense_b [gateline $row_b sense 0]
set ref_b [gateline $row_b ref 1 [at $x_ref]]
set pd_s [gateline $row_s pd 0 [at $x_pd]]
set en_s [gateline $row_s en 0 [at $x_en]]
set line_a [gateline $row_a line 0]
set mirror_l [gateline $row_l mirror 0]
set vbp_c [gateline $row_c vbp 0]
set en_c [gateline $row_c en 0 [at $x_en]]

set bands_b [bands $row_b $levels_b vss 0.6 [list vbpa [at $x_vbpa]]]
set bands_s [bands $row_s $levels_s vss 0.6]
set bands_a [bands $row_a $levels_a vss [expr {$tap_a + 0.6}] [list ref [at $x_ref]]]
set bands_l [bands $row_l $levels_l vdd [expr {$ring_l + 0.6}] [list vbpa [at $x_vbpa]]]
set bands_c [bands $row_c $levels_c vdd [expr {$ring_c + 0.6}] \
    [list line [at $x_line] vbpa [at $x_vbpa] mirror [at $x_mirror]]]

# ---- resistor ends ----
# dummies to the p ring on the left and the p strip on the right
foreach y [list [expr {$res_bottom + 0.03}] [expr {$res_top - 2.135}]] {
    rect m1 0.3 $y [expr {[lindex $bar_xs 0] + 0.295}] [expr {$y + 2.1}]
    rect m1 [expr {[lindex $bar_xs end] - 0.295}] $y [expr {$strip_left + 0.3}] [expr {$y + 2.1}]
}

set bottom_tracks [tracks $bar_xs [lmap bar $bars { lindex $bar 1 }] [expr {$res_bottom + 0.03}] -1]
set top_tracks [tracks $bar_xs [lmap bar $bars { lindex $bar 2 }] [expr {$res_top - 0.03}] 1]

# a bar's lower end pad {x y}, by its name
proc foot {name} {
    global bars bar_xs res_bottom
    set index [lsearch -index 0 $bars $name]
    return [list [lindex $bar_xs $index] [expr {$res_bottom + 1.08}]]
}

# ---- drops ----
proc middle {box} { expr {([lindex $box 2] + [lindex $box 3]) / 2.0} }

drop sense m1 $x_sense [middle $sense_b]
drop ref m1 $x_ref [middle $ref_b]
drop ref m2 $x_ref [middle [dict get $bands_a ref]]
drop tail m2 $x_tail [middle [dict get $bands_b tail]]
drop tail m2 $x_tail [middle [dict get $bands_a tail]]
drop mirror m2 $x_mirror [middle [dict get $bands_b mirror]]
drop mirror m2 $x_mirror [middle [dict get $bands_l mirror]]
drop mirror m1 $x_mirror [middle $mirror_l]
drop mirror m2 $x_mirror [middle [dict get $bands_c mirror]]
drop vbpa m2 $x_vbpa [middle [dict get $bands_b vbpa]]
drop vbpa m2 $x_vbpa [middle [dict get $bands_l vbpa]]
drop vbpa m2 $x_vbpa [middle [dict get $bands_c vbpa]]
drop vbpa m3 $x_vbpa [expr {$cc_y - 8.9}]
drop line m2 $x_line [middle [dict get $bands_s line]]
drop line m2 $x_line [middle [dict get $bands_a line]]
drop line m1 $x_line [middle $line_a]
drop line m2 $x_line [middle [dict get $bands_c line]]
drop en m1 $x_en [middle $en_s]
drop en m1 $x_en [middle $en_c]
drop pd m1 $x_pd [middle $pd_s]
drop vbp m1 [expr {[lindex $vbp_c 0] + 0.4}] [middle $vbp_c]
foreach net {sense_foot ref_foot} {
    lassign [dict get $bands_s $net] x1 x2
    drop $net m2 [expr {($x1 + $x2) / 2.0}] [middle [dict get $bands_s $net]]
}

# n rings to vdd on their left sides
set x_vdd [expr {$strip_left + 2.2}]
drop vdd m1 $x_vdd [expr {$ring_l + 3.0}]
drop vdd m1 $x_vdd [expr {$ring_c + 3.0}]

# left column: the resistor ends that leave the array
foreach net {vdd ifp sense_foot ifn ref_foot} name {xrr1 xrsp1 xrb4 xrsn1 xrr6} {
    drop $net m1 {*}[foot $name]
}
set x_res_ref [expr {[lindex [dict get $bottom_tracks ref] 0] + 0.8}]
drop ref m2 $x_res_ref [middle [dict get $bottom_tracks ref]]
set x_res_sense [expr {[lindex [foot xrr3] 0] - 0.3}]
drop sense m2 $x_res_sense [middle [dict get $bottom_tracks sense]]
drop sense m3 $x_res_sense [expr {$cap_y + 3.6}]

# ---- caps ----
# the IF caps' bottom plates bridged to sense in metal3; their top plates in metal4 from
# the bottom edge up past the plate to a via3 under the IF end of the array
set cap_top [expr {$cap_y + 3.7}]
set fixed [list [list sense m3 [expr {$cap_p + 2.9}] [expr {$cap_top - 0.2}] \
                     [expr {$cap_n - 2.9}] [expr {$cap_top + 0.5}]]]
set via_y [expr {$cap_top + 1.6}]
foreach net {ifp ifn} name {xrsp1 xrsn1} {
    set x [lindex [foot $name] 0]
    lappend fixed [list $net m4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$via_y + 0.3}]]
    drop $net m3 $x $via_y
    rect via3 [expr {$x - 0.16}] [expr {$via_y - 0.16}] [expr {$x + 0.16}] [expr {$via_y + 0.16}]
}

# the loop cap: top plate to the vdd lane and the top edge, bottom plate's strap to the
# right edge
set vdd_lane [expr {$well_c_top + 1.0}]
set cc_plate_left [expr {$cc_x - 9.535}]
lappend fixed [list vdd m4 $x_vdd [expr {$vdd_lane - 0.3}] [expr {$cc_plate_left + 3.5}] [expr {$vdd_lane + 0.3}]]
lappend fixed [list vdd m4 [expr {$cc_plate_left + 0.5}] [expr {$vdd_lane - 0.3}] \
                   [expr {$cc_plate_left + 3.5}] [expr {$cc_y - 8.0}]]
lappend fixed [list vdd m4 [expr {$cc_x - 3.0}] [expr {$cc_y + 8.0}] [expr {$cc_x + 3.0}] $cell_top]
set strap_y [expr {$cc_y - 6.0}]
lappend fixed [list vbpa m4 [expr {$cc_x + 9.6}] [expr {$strap_y - 0.5}] $cell_right [expr {$strap_y + 0.5}]]

# ---- lanes ----
set lane_ys [dict create ref 14.2 ref_foot 15.2 sense_foot 16.2 sense 18.6 en 24.0 \
    vdd $vdd_lane vbp [middle $vbp_c] pd [middle $pd_s]]
lanes $lane_ys {en vbp pd} $cell_right $fixed

# ---- labels ----
# ports in the schematic's order
foreach net {ifp ifn} name {xrsp1 xrsn1} { pin $net m4 [lindex [foot $name] 0] 0.3 }
pin vbpa m4 [expr {$cell_right - 0.3}] $strap_y
foreach net {vbp en pd} { pin $net m4 [expr {$cell_right - 0.3}] [dict get $lane_ys $net] }
pin vdd m4 $cc_x [expr {$cell_top - 0.3}]
pin vss m1 0.08 [expr {$cell_top / 2.0}]

# inner nets that benches read
foreach {net bands} [list line $bands_a tail $bands_a ref $bands_a mirror $bands_l] {
    lassign [dict get $bands $net] x1 x2 y1 y2
    netlabel $net m2 [expr {$x2 - 0.03}] [expr {($y1 + $y2) / 2.0}]
}
lassign [dict get $bottom_tracks sense] x1 x2 y1 y2
netlabel sense m2 [expr {$x2 - 0.03}] [expr {($y1 + $y2) / 2.0}]

select top cell
gds write lasmira_cmfb
quit -noprompt
