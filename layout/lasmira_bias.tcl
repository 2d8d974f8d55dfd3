# lasmira_bias: cascode constant-gm bias, start-up, replica lines, power-down switches
#
# Rows, top down, in one n-well: the mirror row (xmp1, xmp2, their cascodes and every
# line's mirror device, 82 fingers of one generator device at L 1, then the vg1 cascode
# at L 0.5), then the small pfets. In the substrate: the NMOS cascodes, the K array (eight
# K units, the unit, eight K units), the gate_n units, the switches and replicas, the MOS
# capacitors, and the resistors laid along x.
# Gate contacts are on top only: gate lines run above each row in metal1, and source and
# drain strips run down in metal1 to metal2 bands below the row, or to the tap strip
# under it for a supply. Metal3 drops carry a net from its bands and lines to its own
# metal4 lane.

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

# tap strip, p or n, under local interconnect and metal1; metal1 as wide as the strip,
# so that a strip butting the ring joins it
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

# ---- finger order, as in lasmira_gm ----
proc abba {n a b} {
    set sequence {}
    for {set pair 0} {$pair < $n} {incr pair} {
        if {$pair % 2 == 0} { lappend sequence $a $b } else { lappend sequence $b $a }
    }
    return $sequence
}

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

# ---- rows ----
# An island is {name w l gates strips}: one generator device, w per finger, gates one
# net a finger, strips one net a strip. name "dummy" marks an end dummy. Islands sit
# left to right from x0, gap apart, channels centred on the row's centre line.
proc pitch {l} { expr {$l + 0.29} }

# the instance's box reaches this far below the channel: the poly end, and in a pfet
# the n-well around it
proc margin {type} { expr {$type eq "n" ? 0.13 : 0.31} }

# x of every strip and pad before anything is drawn: {strips pads islands x1}
proc plan {type islands x0 gap} {
    set x $x0
    set strips {}; set pads {}; set placed {}
    set last [expr {[llength $islands] - 1}]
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

# signal nets' band levels below the row: first fit along x. Returns {net level ...}.
proc pack {plan supplies {order {}}} {
    set spans {}
    foreach strip [dict get $plan strips] {
        lassign $strip net x h name
        if {$net in $supplies} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set nets [lsort -command [list bywidth $spans] [dict keys $spans]]
    set levels {}; set taken {}
    foreach net [concat $order [lmap n $nets { if {$n in $order} continue; set n }]] {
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
proc bywidth {spans a b} {
    lassign [dict get $spans $a] a1 a2; lassign [dict get $spans $b] b1 b2
    expr {($b2 - $b1) > ($a2 - $a1) ? 1 : ($b2 - $b1) < ($a2 - $a1) ? -1 : 0}
}

# draw a planned row with its channels centred on yc
proc place {name plan yc} {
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

# y of a gate line level above the row {y1 y2}
proc level_y {plan level} {
    set hmax 0
    foreach pad [dict get $plan pads] { set hmax [expr {max($hmax, [lindex $pad 2])}] }
    set top [lindex [padys $plan $hmax] 1]
    set y1 [expr {$top + 0.25 + $level * 0.55}]
    return [list $y1 [expr {$y1 + 0.3}]]
}

# joins one gate pad to the line at level: metal1 for level 0, local interconnect
# under level 0 for level 1. A metal1 tie stays under 3 um wide, or a long gate's tie
# becomes huge metal (met1.3b) beside its strips.
proc tie {plan pad level} {
    lassign $pad net x h l half
    lassign [padys $plan $h] m1_y1 m1_y2 li_y1 li_y2
    lassign [level_y $plan $level] y1 y2
    if {$level == 0} {
        set half [expr {min($half, 1.0)}]
        rect m1 [expr {$x - $half}] $m1_y1 [expr {$x + $half}] $y2
    } else {
        # the short gate's pad, left alone, is under metal1's least area
        rect m1 [expr {$x - $half}] $m1_y1 [expr {$x + $half}] [expr {$m1_y2 + 0.1}]
        set li_half [expr {max($l / 2.0, 0.17)}]
        set y [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x - $li_half}] $li_y1 [expr {$x + $li_half}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# the pads of islands (all of the row's for "*") on net
proc padsof {plan net {islands *}} {
    set out {}
    foreach pad [dict get $plan pads] {
        if {[lindex $pad 0] ne $net} continue
        if {$islands ne "*" && [lindex $pad 5] ni $islands} continue
        lappend out $pad
    }
    return $out
}

# gate line {net level islands}: metal1 over the pads it joins, each tied to it.
# Returns {x1 x2 y1 y2}.
proc gateline {plan line} {
    lassign $line net level islands
    set pads [padsof $plan $net $islands]
    if {![llength $pads]} { error "no $net pads in $islands" }
    set xs [lsort -real [lmap pad $pads { lindex $pad 1 }]]
    set half [lindex [lindex $pads 0] 4]
    set x1 [expr {[lindex $xs 0] - $half}]
    set x2 [expr {[lindex $xs end] + $half}]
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

# strips down: supplies to the tap strip whose top is at tap_top, signals to their
# band at its level below the row. Returns {net {x1 x2 y1 y2} ...}.
proc bands {plan levels supplies tap_top {reach {}}} {
    set yc [dict get $plan yc]
    set hmax 0
    foreach strip [dict get $plan strips] { set hmax [expr {max($hmax, [lindex $strip 2])}] }
    set bottom [expr {$yc - $hmax}]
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

# the tallest finger of a plan, half its width
proc hmax {plan} {
    set h 0
    foreach strip [dict get $plan strips] { set h [expr {max($h, [lindex $strip 2])}] }
    return $h
}

# ---- drops and lanes ----
# A drop joins a band (m2) or a line (m1) at x, y to metal3; every drop of a net then
# rises or falls to the net's metal4 lane. On a long line the drop keeps to the line's
# height, and on a short one its metal1 reaches past the via in y, as via.5a asks.
proc drop {net layer x y short} {
    global drops
    if {$layer eq "m1"} {
        set reach [expr {$short ? 0.16 : 0.15}]
        rect m1 [expr {$x - 0.13}] [expr {$y - $reach}] [expr {$x + 0.13}] [expr {$y + $reach}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    lappend drops($net) [list $x $y]
}

# lanes: {net y} ...; a net without a lane has its drops on one x, joined straight.
# Every metal3 and metal4 piece is checked against the other nets' before it is drawn.
proc lanes {lane_ys edge ports} {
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
        foreach piece $pieces { rect $layer {*}[lrange $piece 1 end] }
    }
    if {[llength $clashes]} { puts [join $clashes \n]; error "[llength $clashes] clashes" }
}

# ---- the cell ----
load lasmira_bias
units microns
drc off

set left 2.0                   ;# rows start here, ring at 0 to 0.6

# mirror row: mirror, cascodes and every line's mirror device, L 1, 20 um fingers; the
# vg1 cascode at L 0.5 beside it
set mirror [concat \
    [abba 4 {gate_p vdd left_p} {cascode_p left_p gate_n}] \
    [abba 4 {gate_p vdd right_p} {cascode_p right_p gate_p}] \
    [lrepeat 12 {gate_p vdd vg3}] [lrepeat 8 {gate_p vdd vlo}] [lrepeat 46 {gate_p vdd feed1}]]
set plan_p1 [plan p [list {dummy 20 1 vdd {vdd vdd}} [list mirror 20 1 {*}[chain $mirror]] \
    {dummy 20 1 vdd {vdd vdd}} [list xmp5c 20 0.5 {*}[chain [lrepeat 23 {cascode_p feed1 vg1}]]]] \
    $left 0.27]

# small pfets; the gate nets of a group share one line
set plan_p2 [plan p {
    {xmp4 4 0.6 cascode_p {cascode_p vdd}} {xmp3 1 0.6 cascode_p {vdd cascode_n}}
    {xpdgp 1 0.15 en {gate_p vdd}} {xpdcp 1 0.15 en {vdd cascode_p}}
    {xms1 0.42 4 pd {vdd start}}
    {xpdlo 2 0.15 en {vdd vlo}} {xpdbp 2 0.15 en {vdd vbp}}
    {xm9r 5.25 0.35 {vbp vbp} {vdd vbp vdd}} {xcb 10 10 vbp {vdd vdd}}
    {xmsip 1 0.15 start {vdd hold}} {xms4 2 0.15 hold {vdd vlo}}} $left 3.0]

# NMOS cascodes, L 0.5
set plan_n1 [plan n [list {dummy 8 0.5 vss {vss vss}} \
    [list xmn1c 8 0.5 [lrepeat 4 cascode_n] {left_n gate_n left_n gate_n left_n}] \
    [list xmn2c 8 0.5 [lrepeat 4 cascode_n] {right_n gate_p right_n gate_p right_n}] \
    [list xmn7c 8 0.5 [lrepeat 4 cascode_n] {tap5 vg5 tap5 vg5 tap5}] \
    {dummy 8 0.5 vss {vss vss}}] $left 3.0]

# the K array and its unit, common-centroid: eight K units, the unit, eight K units
set k_half [list [lrepeat 8 gate_k] [concat {*}[lrepeat 4 {degen right_n}] degen]]
set plan_n2 [plan n [list {dummy 12 1.5 vss {vss vss}} [concat k_left 12 1.5 $k_half] \
    {unit 12 1.5 gate_n {vss left_n}} [concat k_right 12 1.5 $k_half] \
    {dummy 12 1.5 vss {vss vss}}] $left 0.27]

# gate_n units of the lines and the start-up release
set units [list {gate_n vss cascode_p} {gate_n vss vbp} {gate_n vss vbp} {gate_n vss tap5}]
set plan_n3 [plan n [list {dummy 12 1.5 vss {vss vss}} [list units 12 1.5 {*}[chain $units]] \
    {dummy 12 1.5 vss {vss vss}} {xms2 4 1 gate_n {vss start}}] $left 0.27]

# switches and replicas; switch_gate and injector_gate are the two gates joined below
set plan_n4 [plan n {
    {xpdgn 1 0.15 pd {vss gate_n}} {xpdcn 1 0.15 pd {vss cascode_n}}
    {xpdg1 2 0.15 pd {vss vg1}} {xpdg3 2 0.15 pd {vss vg3}}
    {xpdst 1 0.15 switch_gate {vss start}}
    {xpdqa 5 0.15 en {vss foot_quad}} {xpdqb 5 0.15 en {foot_quad vss}}
    {xms3 1 0.5 injector_gate {gate_n vdd}}
    {xm3r 2 0.15 vg3 {source3 vg3}} {xm1c 14.4 0.15 vg3 {vg1 drain1}}
    {xm1r 12 0.15 vg1 {drain1 vss}} {xswr 2.5 0.15 vlo {vlo source_quad}}
    {xmn3 1 2 cascode_n {cascode_n vss}} {xmsin 1 0.15 start {hold vss}}} $left 3.0]

# MOS capacitors on the replica outputs
set plan_n5 [plan n {
    {xc1 10 10 {vg1 vg1} {vss vss vss}} {xc3 10 10 vg3 {vss vss}}
    {xc5 5 10 vg5 {vss vss}} {xcl 10 10 vlo {vss vss}}} $left 3.0]

set levels_p1 [pack $plan_p1 vdd]
set levels_p2 [pack $plan_p2 vdd]
set levels_n1 [pack $plan_n1 vss]
set levels_n2 [pack $plan_n2 vss]
set levels_n3 [pack $plan_n3 vss]
set levels_n4 [pack $plan_n4 vss]
set levels_n5 [pack $plan_n5 vss]

set right [expr {2.0 + max([dict get $plan_p1 x1], [dict get $plan_p2 x1], [dict get $plan_n1 x1],
    [dict get $plan_n2 x1], [dict get $plan_n3 x1], [dict get $plan_n4 x1], [dict get $plan_n5 x1], 94)}]
set cell_right [expr {$right + 0.6}]

# ---- resistors, laid along x ----
# R_T is the middle of three, the outer two dummies; xry and xr5 on its line. The
# vlo pull-up, 0.35 um wide, has the bottom row to itself.
proc resistor {name w l nx x y} {
    box 0um 0um 0um 0um
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    magic::gencell $generator $name w $w l $l nx $nx guard 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [ongrid $x]um [ongrid [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
    # centres of its two contacts, left and right
    set reach [expr {($l - 0.16) / 2.0 + 1.08}]
    set middle [expr {$x + $reach + 1.08}]
    return [list [expr {$middle - $reach}] [expr {$middle + $reach}] [expr {$middle + $reach + 1.08}]]
}
proc contact {x y} {
    rect m1 [expr {$x - 1.0}] [expr {$y - 0.6}] [expr {$x + 1.0}] [expr {$y + 0.6}]
}
# a drop's reach on a resistor's contact
proc resistor_end {x y} { list [expr {$x - 0.8}] [expr {$x + 0.8}] $y $y }
set res_pitch 1.89             ;# the generator's, nx 3
set yq 2.6
set yt [expr {$yq + 0.705 + 2.0 + $res_pitch + 0.705}]
set yh [expr {$yq - 0.705 - 2.0 - 0.175}]
lassign [resistor xrhold 0.35 80 1 $left $yh] xh1 xh2 xh_end
# turned end for end, so that vlo is its first terminal in the extraction: the other
# way round, the start-up bench's forced op failed to converge at ss_cold
select cell xrhold
rotate 180
select clear
lassign [resistor xrq 1.41 85 1 $left $yq] xq1 xq2 xq_end
lassign [resistor xrt 1.41 13.5 3 $left $yt] xt1 xt2 xt_end
lassign [resistor xry 1.41 12.9 1 [expr {$xt_end + 2.0}] $yt] xy1 xy2 xy_end
lassign [resistor xr5 1.41 11.6 1 [expr {$xy_end + 2.0}] $yt] x51 x52 x5_end
set ring_bottom [expr {$yh - 0.175 - 1.295 - 0.6}]
set tap_r [expr {$yt + $res_pitch + 0.705 + 1.6}]

# vss ends: the dummies' left ends to the ring; R_T's right end and both dummies' joined
# and taken up to the tap strip; xry's right end up to it too. R_T's left end is degen.
foreach dy [list [expr {-$res_pitch}] $res_pitch] {
    rect m1 0.3 [expr {$yt + $dy - 0.6}] [expr {$xt1 + 1.0}] [expr {$yt + $dy + 0.6}]
}
rect m1 [expr {$xt2 - 1.0}] [expr {$yt - $res_pitch - 0.6}] [expr {$xt2 + 1.0}] [expr {$yt + $res_pitch + 0.6}]
rect m1 [expr {$xt2 - 0.5}] $yt [expr {$xt2 + 0.5}] [expr {$tap_r + 0.3}]
rect m1 [expr {$xt1 - 1.0}] [expr {$yt - 0.6}] [expr {$xt1 + 1.5}] [expr {$yt + 0.6}]
rect m1 [expr {$xy2 - 0.5}] $yt [expr {$xy2 + 0.5}] [expr {$tap_r + 0.3}]
foreach x [list $xq1 $xq2 $xy1 $x51 $x52 $xh1 $xh2] y [list $yq $yq $yt $yt $yt $yh $yh] { contact $x $y }

# ---- rows, bottom up ----
# each row: tap strip, band zone, channels, gate lines; returns the next tap's bottom
proc stack_row {name plan levels tap_y top_level} {
    set bottom [expr {$tap_y + 0.6 + [depth $levels]}]
    set placed [place $name $plan [expr {$bottom + [hmax $plan]}]]
    return [list $placed [expr {[lindex [level_y $placed $top_level] 1] + 0.45}]]
}

tap p 0.6 $tap_r $right [expr {$tap_r + 0.6}]
lassign [stack_row n5 $plan_n5 $levels_n5 $tap_r 0] row_n5 tap_n4
tap p 0.6 $tap_n4 $right [expr {$tap_n4 + 0.6}]
lassign [stack_row n4 $plan_n4 $levels_n4 $tap_n4 1] row_n4 tap_n3
tap p 0.6 $tap_n3 $right [expr {$tap_n3 + 0.6}]
lassign [stack_row n3 $plan_n3 $levels_n3 $tap_n3 0] row_n3 tap_n2
tap p 0.6 $tap_n2 $right [expr {$tap_n2 + 0.6}]
lassign [stack_row n2 $plan_n2 $levels_n2 $tap_n2 1] row_n2 tap_n1
tap p 0.6 $tap_n1 $right [expr {$tap_n1 + 0.6}]
lassign [stack_row n1 $plan_n1 $levels_n1 $tap_n1 0] row_n1 ring_p_top
ring p 0 $ring_bottom $cell_right [expr {$ring_p_top + 0.6}]

set ring_n_bottom [expr {$ring_p_top + 0.6 + 1.6}]

# vdd to the pull-up's left end: metal2 up the left edge, over the p-tap ring, to the
# n-tap ring
rect m1 0.8 [expr {$yh - 0.3}] $xh1 [expr {$yh + 0.3}]
via1 1.0 [expr {$yh - 0.16}] [expr {$yh + 0.16}]
via1 1.0 [expr {$ring_n_bottom + 0.14}] [expr {$ring_n_bottom + 0.46}]
rect m2 0.8 [expr {$yh - 0.2}] 1.2 [expr {$ring_n_bottom + 0.5}]
# vlo end out past vg5's metal3
set xh_drop [expr {$xh2 + 2.4}]
rect m1 $xh2 [expr {$yh - 0.3}] [expr {$xh_drop + 0.13}] [expr {$yh + 0.3}]
lassign [stack_row p2 $plan_p2 $levels_p2 $ring_n_bottom 0] row_p2 tap_p1
tap n 0.6 $tap_p1 $right [expr {$tap_p1 + 0.6}]
lassign [stack_row p1 $plan_p1 $levels_p1 $tap_p1 1] row_p1 ring_n_top
ring n 0 $ring_n_bottom $cell_right [expr {$ring_n_top + 0.6}]
rect nwell -0.4 [expr {$ring_n_bottom - 0.4}] [expr {$cell_right + 0.4}] [expr {$ring_n_top + 1.0}]
set cell_top [expr {$ring_n_top + 1.0}]

# ---- gates, dummies, bands ----
foreach row {p1 p2 n1 n2 n3 n4 n5} { dummies [set row_$row] }

# a gate line carried on at its level to x1 .. x2 {x1 x2 y1 y2}
proc extend {plan level line x1 x2} {
    lassign [level_y $plan $level] y1 y2
    rect m1 $x1 $y1 $x2 $y2
    if {![llength $line]} { return [list $x1 $x2 $y1 $y2] }
    lassign $line l1 l2
    return [list [expr {min($l1, $x1)}] [expr {max($l2, $x2)}] $y1 $y2]
}

set gate_p_p1 [gateline $row_p1 {gate_p 0 *}]
set cascode_p_p1 [gateline $row_p1 {cascode_p 1 *}]
set cascode_p_p2 [gateline $row_p2 {cascode_p 0 {xmp4 xmp3}}]
set en_p2 [gateline $row_p2 {en 0 {xpdgp xpdcp}}]
set pd_p2 [gateline $row_p2 {pd 0 xms1}]
set en_lo_p2 [gateline $row_p2 {en 0 {xpdlo xpdbp}}]
set vbp_p2 [gateline $row_p2 {vbp 0 {xm9r xcb}}]
set start_p2 [gateline $row_p2 {start 0 xmsip}]
set hold_p2 [gateline $row_p2 {hold 0 xms4}]
set cascode_n_n1 [gateline $row_n1 {cascode_n 0 *}]
set gate_k_n2 [gateline $row_n2 {gate_k 0 *}]
set gate_n_n2 [gateline $row_n2 {gate_n 1 *}]
set gate_n_n3 [gateline $row_n3 {gate_n 0 *}]
set vg3_n4 [gateline $row_n4 {vg3 0 *}]
set vg1_n4 [gateline $row_n4 {vg1 0 *}]
set vlo_n4 [gateline $row_n4 {vlo 0 *}]
set cascode_n_n4 [gateline $row_n4 {cascode_n 0 *}]
set inverter_n4 [gateline $row_n4 {start 0 xmsin}]
set vg1_n5 [gateline $row_n5 {vg1 0 *}]
set vg3_n5 [gateline $row_n5 {vg3 0 *}]
set vg5_n5 [gateline $row_n5 {vg5 0 *}]
set vlo_n5 [gateline $row_n5 {vlo 0 *}]

# The start switch's gate and the injector's gate each join their net by one tie.
# The pd line runs on at level 0 over xpdst's gate and the en line at level 1; over
# xms3's gate a start stub runs at level 0 and a vss stub, taken up to the tap strip,
# at level 1.
set start_switch_gate pd
set injector_gate start
set switch_pad [lindex [padsof $row_n4 switch_gate] 0]
set injector_pad [lindex [padsof $row_n4 injector_gate] 0]
set pd_n4 [extend $row_n4 0 [gateline $row_n4 {pd 0 *}] 13.0 18.8]
set en_n4 [extend $row_n4 1 [gateline $row_n4 {en 1 *}] 13.7 21.0]
set injector_x [lindex $injector_pad 1]
set start_n4 [extend $row_n4 0 {} [expr {$injector_x - 1.45}] [expr {$injector_x + 0.23}]]
set vss_n4 [extend $row_n4 1 {} [expr {$injector_x - 0.23}] [expr {$injector_x + 1.2}]]
rect m1 [expr {$injector_x + 0.7}] [lindex $vss_n4 2] [expr {$injector_x + 1.2}] [expr {$tap_n3 + 0.3}]
tie $row_n4 $switch_pad [dict get {pd 0 en 1} $start_switch_gate]
tie $row_n4 $injector_pad [dict get {start 0 vss 1} $injector_gate]

# bands
set bands_p1 [bands $row_p1 $levels_p1 vdd [expr {$tap_p1 + 0.6}]]
set bands_p2 [bands $row_p2 $levels_p2 vdd [expr {$ring_n_bottom + 0.6}]]
set bands_n1 [bands $row_n1 $levels_n1 vss [expr {$tap_n1 + 0.6}]]
set bands_n2 [bands $row_n2 $levels_n2 vss [expr {$tap_n2 + 0.6}]]
set bands_n3 [bands $row_n3 $levels_n3 vss [expr {$tap_n3 + 0.6}]]
set bands_n4 [bands $row_n4 $levels_n4 vss [expr {$tap_n4 + 0.6}]]
set bands_n5 [bands $row_n5 $levels_n5 vss [expr {$tap_r + 0.6}]]

# ---- drops ----
# Each drop lands on one of its net's bands (m2) or gate lines (m1), and its metal3 runs
# to the net's metal4 lane. A drop takes the first x along its band or line whose metal3
# clears every other net's; a band with no such x is carried on, clear of its row's
# other bands.
set requests [list \
    gate_n m2 [dict get $bands_p1 gate_n]  gate_n m2 [dict get $bands_n1 gate_n] \
    gate_n m1 $gate_n_n2  gate_n m1 $gate_n_n3  gate_n m2 [dict get $bands_n4 gate_n] \
    gate_k m1 $gate_k_n2 \
    gate_p m1 $gate_p_p1  gate_p m2 [dict get $bands_p1 gate_p] \
    gate_p m2 [dict get $bands_p2 gate_p]  gate_p m2 [dict get $bands_n1 gate_p] \
    cascode_p m1 $cascode_p_p1  cascode_p m1 $cascode_p_p2 \
    cascode_p m2 [dict get $bands_p2 cascode_p]  cascode_p m2 [dict get $bands_n3 cascode_p] \
    cascode_n m2 [dict get $bands_p2 cascode_n]  cascode_n m1 $cascode_n_n1 \
    cascode_n m2 [dict get $bands_n4 cascode_n]  cascode_n m1 $cascode_n_n4 \
    left_n m2 [dict get $bands_n1 left_n]  left_n m2 [dict get $bands_n2 left_n] \
    right_n m2 [dict get $bands_n1 right_n]  right_n m2 [dict get $bands_n2 right_n] \
    degen m2 [dict get $bands_n2 degen]  degen m1 [list [expr {$xt1 - 0.8}] [expr {$xt1 + 1.3}] $yt $yt] \
    tap5 m2 [dict get $bands_n1 tap5]  tap5 m2 [dict get $bands_n3 tap5] \
    vg5 m2 [dict get $bands_n1 vg5]  vg5 m1 $vg5_n5  vg5 m1 [resistor_end $x52 $yt] \
    start m2 [dict get $bands_n3 start]  start m2 [dict get $bands_n4 start] \
    start m2 [dict get $bands_p2 start]  start m1 $start_n4 \
    start m1 $start_p2  start m1 $inverter_n4 \
    vg1 m2 [dict get $bands_p1 vg1]  vg1 m1 $vg1_n4  vg1 m2 [dict get $bands_n4 vg1]  vg1 m1 $vg1_n5 \
    vg3 m1 $vg3_n4  vg3 m2 [dict get $bands_n4 vg3]  vg3 m1 $vg3_n5 \
    vg3 m1 [resistor_end $x51 $yt]  vg3 m2 [dict get $bands_p1 vg3] \
    vlo m2 [dict get $bands_p1 vlo]  vlo m2 [dict get $bands_p2 vlo] \
    vlo m1 $vlo_n4  vlo m2 [dict get $bands_n4 vlo]  vlo m1 $vlo_n5 \
    vlo m1 [list [expr {$xh_drop - 0.2}] [expr {$xh_drop + 0.2}] $yh $yh] \
    vbp m2 [dict get $bands_p2 vbp]  vbp m1 $vbp_p2  vbp m2 [dict get $bands_n3 vbp] \
    en m1 $en_p2  en m1 $en_lo_p2  en m1 $en_n4 \
    pd m1 $pd_p2  pd m1 $pd_n4 \
    vdd m2 [dict get $bands_n4 vdd] \
    vdd m1 [list 2.0 [expr {$cell_right - 1.0}] [expr {$ring_n_bottom + 0.3}] [expr {$ring_n_bottom + 0.3}]] \
    foot_quad m2 [dict get $bands_n4 foot_quad]  foot_quad m1 [resistor_end $xq2 $yq] \
    source_quad m2 [dict get $bands_n4 source_quad]  source_quad m1 [resistor_end $xq1 $yq] \
    source3 m2 [dict get $bands_n4 source3]  source3 m1 [resistor_end $xy1 $yt] \
    hold m2 [dict get $bands_n4 hold]  hold m2 [dict get $bands_p2 hold]  hold m1 $hold_p2]

# every m2 band, for carrying one on
set m2_bands {}
foreach bands [list $bands_p1 $bands_p2 $bands_n1 $bands_n2 $bands_n3 $bands_n4 $bands_n5] {
    foreach {net band} $bands { lappend m2_bands [list $net {*}$band] }
}

# lanes: each near the mean height of its drops, 1.2 apart
proc lane_heights {requests bottom top} {
    set sums {}
    foreach {net layer box} $requests {
        lassign $box x1 x2 y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        if {[dict exists $sums $net]} {
            lassign [dict get $sums $net] sum count
            dict set sums $net [list [expr {$sum + $y}] [expr {$count + 1}]]
        } else {
            dict set sums $net [list $y 1]
        }
    }
    set means {}
    foreach {net pair} $sums { lassign $pair sum count; lappend means [list $net [expr {$sum / $count}]] }
    set means [lsort -real -index 1 $means]
    set ys {}; set last [expr {$bottom - 1.2}]
    foreach pair $means {
        set y [expr {max([lindex $pair 1], $last + 1.2)}]
        lappend ys $y; set last $y
    }
    set over [expr {[lindex $ys end] - $top}]
    if {$over > 0} {
        set next [expr {$top + 1.2}]
        for {set i [expr {[llength $ys] - 1}]} {$i >= 0} {incr i -1} {
            set y [expr {min([lindex $ys $i], $next - 1.2)}]
            lset ys $i $y; set next $y
        }
        if {[lindex $ys 0] < $bottom} { error "[llength $ys] lanes do not fit" }
    }
    set lanes {}
    foreach pair $means y $ys { dict set lanes [lindex $pair 0] [ongrid $y] }
    return $lanes
}

proc clear_m3 {net x y lane pieces} {
    set x1 [expr {$x - 0.3}]; set x2 [expr {$x + 0.3}]
    set y1 [expr {min($y, $lane) - 0.3}]; set y2 [expr {max($y, $lane) + 0.3}]
    foreach piece $pieces {
        lassign $piece other ox1 oy1 ox2 oy2
        if {$other ne $net && $x1 - 0.35 < $ox2 && $ox1 - 0.35 < $x2 && $y1 - 0.35 < $oy2 && $oy1 - 0.35 < $y2} {
            return 0
        }
        # two via3 of one net on its lane must not crowd
        set apart [expr {abs($ox1 - $x1)}]
        if {$other eq $net && $apart > 0.001 && $apart < 0.9} { return 0 }
    }
    return 1
}

proc clear_m2 {bands net x1 x2 y1 y2} {
    foreach band $bands {
        lassign $band other ox1 ox2 oy1 oy2
        if {$other ne $net && $x1 - 0.3 < $ox2 && $ox1 - 0.3 < $x2 && $y1 - 0.15 < $oy2 && $oy1 - 0.15 < $y2} {
            return 0
        }
    }
    return 1
}

# Drops are placed with the shortest bands and lines first, each tried from its middle
# outwards. A request that finds no place goes to the front and the placement starts over.
proc place_drops {order lane_ys cell_right} {
    global m2_bands
    set bands $m2_bands
    set pieces {}; set placed {}
    foreach request $order {
        lassign $request net layer box
        lassign $box x1 x2 y1 y2
        set y [expr {[ongrid $y1] + ($y2 - $y1) / 2.0}]
        set lane [dict get $lane_ys $net]
        set edge [expr {$layer eq "m2" ? 0.2 : 0.16}]
        set low [expr {max($x1 + $edge, 2.0)}]
        set high [expr {$x2 - $edge}]
        if {$low > $high} { set low [expr {($x1 + $x2) / 2.0}]; set high $low }
        set middle [expr {($low + $high) / 2.0}]
        set found {}; set carried {}
        for {set step 0.0} {$step <= ($high - $low) / 2.0 + 0.001} {set step [expr {$step + 0.05}]} {
            foreach x [list [expr {$middle - $step}] [expr {$middle + $step}]] {
                if {[clear_m3 $net $x $y $lane $pieces]} { set found $x; break }
            }
            if {$found ne {}} break
        }
        if {$found eq {} && $layer eq "m2"} {
            for {set step 0.5} {$step < 20.0} {set step [expr {$step + 0.05}]} {
                foreach x [list [expr {$x2 - 0.2 + $step}] [expr {$x1 + 0.2 - $step}]] {
                    if {$x < 2.0 || $x > $cell_right - 1.0} continue
                    set a [expr {min($x1, $x - 0.2)}]; set b [expr {max($x2, $x + 0.2)}]
                    if {[clear_m3 $net $x $y $lane $pieces] && [clear_m2 $bands $net $a $b $y1 $y2]} {
                        set carried [list $a $y1 $b $y2]
                        lappend bands [list $net $a $b $y1 $y2]
                        set found $x; break
                    }
                }
                if {$found ne {}} break
            }
        }
        if {$found eq {}} { return [list failed $request] }
        set found [ongrid $found]
        lappend placed [list $net $layer $found $y $carried [expr {$x2 - $x1 < 1.0}]]
        lappend pieces [list $net [expr {$found - 0.3}] [expr {min($y, $lane) - 0.3}] \
                            [expr {$found + 0.3}] [expr {max($y, $lane) + 0.3}]]
    }
    return [list placed $placed]
}

set lane_ys [lane_heights $requests 1.5 [expr {$cell_top - 1.5}]]
set ordered {}
foreach {net layer box} $requests {
    lappend ordered [list $net $layer $box [expr {[lindex $box 1] - [lindex $box 0]}]]
}
set ordered [lsort -real -index 3 $ordered]
for {set attempt 0} {1} {incr attempt} {
    lassign [place_drops $ordered $lane_ys $cell_right] outcome result
    if {$outcome eq "placed"} break
    if {$attempt > 60} { error "no drop for [lrange $result 0 1] [lindex $result 2]" }
    set ordered [concat [list $result] [lsearch -all -inline -not -exact $ordered $result]]
}
foreach drop_placed $result {
    lassign $drop_placed net layer x y carried short
    if {[llength $carried]} { rect m2 {*}$carried }
    drop $net $layer $x $y $short
}

# ---- lanes ----
set ports {gate_n gate_k vg1 vg3 vg5 vbp vlo en pd}
lanes $lane_ys $cell_right $ports

# ---- labels ----
# ports, in the schematic's order, the signals on their lanes at the right edge
pin vdd m1 0.3 [expr {($ring_n_bottom + $ring_n_top) / 2.0}]
pin vss m1 0.3 [expr {$tap_r / 2.0}]
foreach net {en pd gate_n gate_k vg1 vg3 vg5 vbp vlo} {
    pin $net m4 [expr {$cell_right - 0.3}] [dict get $lane_ys $net]
}
# inner nets that benches read, each on a band of its own
foreach {net bands} [list gate_p $bands_p1 left_p $bands_p1 right_p $bands_p1 feed1 $bands_p1 \
        cascode_p $bands_p2 left_n $bands_n1 right_n $bands_n1 degen $bands_n2 tap5 $bands_n1 \
        start $bands_n4 drain1 $bands_n4 source3 $bands_n4 source_quad $bands_n4 \
        foot_quad $bands_n4 cascode_n $bands_n4 hold $bands_p2] {
    lassign [dict get $bands $net] x1 x2 y1 y2
    netlabel $net m2 [expr {$x1 + 0.1}] [expr {($y1 + $y2) / 2.0}]
}

select top cell
gds write lasmira_bias.gds
quit -noprompt
