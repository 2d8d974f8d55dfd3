# lasmira_mode: mode and power-down logic, the HL/LP gate switches and their MOS caps
#
# Three bands, bottom to top: the MOS caps and the two weak pull-downs, their gates up;
# a routing channel of metal3 tracks, one per net; the logic and switch row, gates down.
# Every terminal that leaves a device rises (or drops) into the channel in metal2 and
# meets its net's track through via2. Sources on a supply run the other way in metal1,
# to the tap or well ring. The PMOS switches xp1 and xp5 sit each in an n-well of its own,
# whose ring is the line they pass (vg1, vg5); the other PMOS share the vdd well.
# Batch: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

set cell lasmira_mode

# ---- sizes (um) ----
set ring 0.6                   ;# tap ring width
set track_pitch 0.75           ;# metal3 0.4 wide, 0.35 apart
set track_width 0.4
set riser 0.28                 ;# metal2 riser width, via2's
set gap 0.6                    ;# device footprint to the next one
set margin 1.0                 ;# device footprint to a well ring
set well_gap 1.6               ;# n-well to n-well, unlike nets (nwell.2a 1.27)
set cap_pitch 7.2              ;# MOS cap to MOS cap, sources shared with vss

# channel tracks, bottom up
set tracks {vg1h vg5h vbph vdd en mode pd hl nand modeb vbp vg1 vg5}
set ports {mode en vg1 vg5 vbp vg1h vg5h vbph pd vdd}

# ---- drawing helpers ----
proc ongrid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# via1 with the metal1 patch that via.5a wants
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# tap strip, p or n, under local interconnect and metal1
proc tap {kind x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] [expr {$x2 - 0.18}] [expr {$y2 - 0.18}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.18}] [expr {$y1 + 0.18}] [expr {$x2 - 0.18}] [expr {$y2 - 0.18}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc ring {kind x1 y1 x2 y2} {
    global ring
    tap $kind $x1 $y1 [expr {$x1 + $ring}] $y2
    tap $kind [expr {$x2 - $ring}] $y1 $x2 $y2
    tap $kind $x1 $y1 $x2 [expr {$y1 + $ring}]
    tap $kind $x1 [expr {$y2 - $ring}] $x2 $y2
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

# ---- devices ----
# One finger, centred on x. Side b: gate pad below, diffusion from y up; side t: gate pad
# above, diffusion from y down. The generator's box reaches 0.44 (nfet) or 0.5 (pfet,
# its n-well) past the diffusion on the pad's side.
proc device {name type w l x y side} {
    set pads [expr {$side eq "b" ? "topc 0" : "botc 0"}]
    set device sky130::sky130_fd_pr__[expr {$type eq "n" ? "nfet" : "pfet"}]_01v8
    box 0 0 0 0
    magic::gencell $device $name w $w l $l nf 1 guard 0 \
        full_metal 1 {*}$pads
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set reach [expr {$type eq "n" ? 0.44 : 0.5}]
    move e [ongrid [expr {$x - ($x1 + $x2) / 2.0}]]um
    if {$side eq "b"} {
        move n [ongrid [expr {$y - $reach - $y1}]]um
    } else {
        move n [ongrid [expr {$y + $reach - $y2}]]um
    }
    select clear
}

# metal2 risers into the channel, each {net x y}: the track's via2 is added by the channel
set risers {}
proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

# a riser's x pushed clear of every riser already listed, within x1 to x2
proc clear {x x1 x2} {
    global risers riser
    for {set i 0} {$i < 200} {incr i} {
        set try [expr {$x + ($i % 2 ? -1 : 1) * (($i + 1) / 2) * 0.05}]
        if {$try < $x1 || $try > $x2} continue
        set free 1
        foreach r $risers {
            if {abs([lindex $r 1] - $try) < $riser + 0.15} { set free 0; break }
        }
        if {$free} { return $try }
    }
    error "no free riser place near $x"
}

# Row device, gate pad down, diffusion bottom at yb; nets {drain gate source}, source
# up in metal1 to top_y when it is a supply. Footprint of its risers: x - 0.36 to
# x + 0.36, or from x - 0.89 with a source riser.
proc row_device {name type w x yb nets top_y} {
    lassign $nets drain gate source
    set strip 0.22
    set yc [expr {$yb + $w / 2.0}]
    device $name $type $w 0.15 $x $yb b
    via1 [expr {$x + $strip}] $yc
    riser $drain [expr {$x + $strip}] $yc
    if {$source in {vss vdd vg1 vg5}} {
        rect m1 [expr {$x - $strip - 0.115}] [expr {$yb + $w - 0.1}] \
            [expr {$x - $strip + 0.115}] [expr {$top_y + 0.1}]
        set gate_x [expr {$x - $strip}]
    } else {
        via1 [expr {$x - $strip}] $yc
        riser $source [expr {$x - $strip}] $yc
        set gate_x [expr {$x - 0.75}]
    }
    # pad and via, 0.16 under the strips
    set yv [expr {$yb - 0.32}]
    rect m1 [expr {$gate_x - 0.13}] [expr {$yb - 0.48}] [expr {$x + 0.145}] [expr {$yb - 0.16}]
    rect via1 [expr {$gate_x - 0.13}] [expr {$yv - 0.13}] [expr {$gate_x + 0.13}] [expr {$yv + 0.13}]
    riser $gate $gate_x $yv
}

# left and right reach of a row device's risers
proc footprint {nets} {
    if {[lindex $nets 2] in {vss vdd vg1 vg5}} { return {0.36 0.36} }
    return {0.89 0.36}
}

# ---- the cell ----
drc off
load $cell -force
units microns

# Row devices {name type w {drain gate source}}: nfets, then the vdd well's pfets, then
# the two switch wells
set nfets {
    {xpin n 1 {pd en vss}}
    {xmio n 2 {nand en vss}}
    {xmin n 2 {modeb mode nand}}
    {xhin n 1 {hl modeb vss}}
    {xd1 n 1 {vg1h modeb vss}}
    {xd5 n 1 {vg5h modeb vss}}
    {xnb n 2 {vbph hl vbp}}
}
set vdd_pfets {
    {xpip p 2 {pd en vdd}}
    {xmip p 2 {modeb mode vdd}}
    {xmiq p 2 {modeb en vdd}}
    {xhip p 2 {hl modeb vdd}}
    {xub p 2 {vbph hl vdd}}
}
# xp1 and xp5 in 5 um fingers, one generator device each
set vg1_pfets {}
foreach i {0 1 2 3} { lappend vg1_pfets [list xp1_$i p 5 {vg1h modeb vg1}] }
set vg5_pfets {}
foreach i {0 1} { lappend vg5_pfets [list xp5_$i p 5 {vg5h modeb vg5}] }

# ---- heights, bottom up ----
set cap_w 20.0
set cap_bottom 1.6             ;# n caps' diffusion, 1 um over the ring
set cap_top [expr {$cap_bottom + $cap_w}]
set cap_tap [expr {$cap_top + 1.0}]        ;# p tap strip over the caps
set cb_bottom [expr {$cap_bottom + 1.2}]   ;# xcb, inside its own ring
set cb_top [expr {$cb_bottom + $cap_w}]
set cb_ring_bottom [expr {$cb_bottom - 0.8 - $ring}]
set cb_ring_top [expr {$cb_top + 0.435 + 0.6 + $ring}]
set channel [expr {$cb_ring_top + 0.3 + 0.8}]   ;# lowest track's centre
set channel_top [expr {$channel + ([llength $tracks] - 1) * $track_pitch + $track_width / 2}]
set row_ring_bottom [expr {$channel_top + 0.5}]
set yb [expr {$row_ring_bottom + $ring + 0.5 + 0.48}]
set top_well_vdd [expr {$yb + 2 + 0.7 + $ring}]
set top_well_switch [expr {$yb + 5 + 0.7 + $ring}]
set outer_top [expr {$top_well_switch + 0.3 + 0.5 + $ring}]

# ---- logic and switch row ----
set x [expr {$ring + 0.6}]
set placed {}
foreach group [list $nfets $vdd_pfets $vg1_pfets $vg5_pfets] well {"" vdd vg1 vg5} {
    if {$well ne ""} {
        # n-well edge 1.5 past the last n footprint, or 1.6 past the last n-well
        set well_left [expr {$x + ($well eq "vdd" ? 0.9 : $well_gap)}]
        set x [expr {$well_left + 0.3 + $ring + $margin}]
    }
    foreach d $group {
        lassign $d name type w nets
        lassign [footprint $nets] left right
        set x [expr {$x + $left}]
        lappend placed [list $name $type $w $x $nets $well]
        set x [expr {$x + $right + $gap}]
    }
    if {$well ne ""} {
        set well_right [expr {$x - $gap + $margin + $ring + 0.3}]
        set wells($well) [list $well_left $well_right]
        set x $well_right
    }
}
set row_right $x

# wells: n ring tied to the well's net, n-well 0.3 beyond it
foreach well {vdd vg1 vg5} {
    lassign $wells($well) well_left well_right
    set ring_top [expr {$well eq "vdd" ? $top_well_vdd : $top_well_switch}]
    set x1 [expr {$well_left + 0.3}]
    set x2 [expr {$well_right - 0.3}]
    ring n $x1 $row_ring_bottom $x2 $ring_top
    rect nwell $well_left [expr {$row_ring_bottom - 0.3}] $well_right [expr {$ring_top + 0.3}]
    set ring_tops($well) $ring_top
    # ring to its track, at the ring's lower left corner
    via1 [expr {$x1 + 0.3}] [expr {$row_ring_bottom + 0.3}]
    riser $well [expr {$x1 + 0.3}] [expr {$row_ring_bottom + 0.3}]
}
foreach d $placed {
    lassign $d name type w x nets well
    set top [expr {$well eq "" ? $outer_top - $ring : $ring_tops($well) - $ring}]
    row_device $name $type $w $x $yb $nets $top
}

# ---- caps and pull-downs row ----
# n caps: gate up, source and drain strips down to the ring
set x [expr {$ring + 0.8 + 3.29}]
set cap_gates {}                ;# {net x half-reach diffusion-top via-offset}
foreach name {xc1a xc1b xc5} net {vg1h vg1h vg5h} {
    device $name n $cap_w 6 $x $cap_top t
    foreach side {-1 1} {
        set strip [expr {$x + $side * 3.145}]
        rect m1 [expr {$strip - 0.115}] 0.3 [expr {$strip + 0.115}] [expr {$cap_bottom + 0.1}]
    }
    lappend cap_gates [list $net $x 2.6 $cap_top 0.3]
    set x [expr {$x + $cap_pitch}]
}
# pull-downs, xepd over xmpd, xmpd 0.7 to the right so that xepd's source passes it
set long_x [expr {$x - 3.29 + 0.7 + 5.29}]
set pd_tops [list $cap_top [expr {$cap_top - 3.0}]]
foreach name {xepd xmpd} shift {0 0.7} top $pd_tops nets {{en vdd vss} {mode en vss}} {
    lassign $nets drain gate source
    set cx [expr {$long_x + $shift}]
    device $name n 0.42 10 $cx $top t
    set yc [expr {$top - 0.21}]
    via1 [expr {$cx + 5.145}] $yc
    riser $drain [expr {$cx + 5.145}] $yc
    rect m1 [expr {$cx - 5.145 - 0.115}] 0.3 [expr {$cx - 5.145 + 0.115}] [expr {$top - 0.3}]
    lappend cap_gates [list $gate $cx 4.6 $top 0.3]
}
set x [expr {$long_x + 0.7 + 5.29 + 1.0}]
# xcb: pfet cap to vdd in its own ring
set cb_left $x
set cb_x [expr {$cb_left + 0.3 + $ring + 0.8 + 3.47}]
device xcb p $cap_w 6 $cb_x $cb_top t
foreach side {-1 1} {
    set strip [expr {$cb_x + $side * 3.145}]
    rect m1 [expr {$strip - 0.115}] [expr {$cb_ring_bottom + 0.3}] \
        [expr {$strip + 0.115}] [expr {$cb_bottom + 0.1}]
}
set cb_right [expr {$cb_x + 3.47 + 0.8 + $ring + 0.3}]
ring n [expr {$cb_left + 0.3}] $cb_ring_bottom [expr {$cb_right - 0.3}] $cb_ring_top
rect nwell $cb_left [expr {$cb_ring_bottom - 0.3}] $cb_right [expr {$cb_ring_top + 0.3}]
lappend cap_gates [list vbph $cb_x 2.6 $cb_top 0.32]

# gate vias of the bottom row, clear of the row's risers above
foreach g $cap_gates {
    lassign $g net cx half top offset
    set gx [clear $cx [expr {$cx - $half}] [expr {$cx + $half}]]
    via1 $gx [expr {$top + $offset}]
    riser $net $gx [expr {$top + $offset}]
}
# xcb's ring to vdd
set cb_tie [clear [expr {$cb_left + 1.0}] [expr {$cb_left + 0.6}] [expr {$cb_right - 0.6}]]
via1 $cb_tie [expr {$cb_ring_top - 0.3}]
riser vdd $cb_tie [expr {$cb_ring_top - 0.3}]

# ---- outer ring and the tap strip over the caps ----
set cell_right [expr {max($row_right, $cb_right) + 0.5 + $ring}]
ring p 0 0 $cell_right $outer_top
tap p 0 $cap_tap [expr {$cb_left - 0.6}] [expr {$cap_tap + $ring}]

# ---- channel ----
foreach net $tracks {
    set y [expr {$channel + [lsearch $tracks $net] * $track_pitch}]
    set xs {}
    foreach r $risers {
        lassign $r rnet rx ry
        if {$rnet ne $net} continue
        lappend xs $rx
        # riser from its via1 to the track, through via2
        if {$ry < $y} {
            rect m2 [expr {$rx - $riser / 2}] [expr {$ry - 0.16}] [expr {$rx + $riser / 2}] [expr {$y + 0.185}]
        } else {
            rect m2 [expr {$rx - $riser / 2}] [expr {$y - 0.185}] [expr {$rx + $riser / 2}] [expr {$ry + 0.16}]
        }
        rect via2 [expr {$rx - 0.14}] [expr {$y - 0.14}] [expr {$rx + 0.14}] [expr {$y + 0.14}]
    }
    set xs [lsort -real $xs]
    set left [expr {$net in $ports ? 0 : [lindex $xs 0] - 0.3}]
    rect m3 $left [expr {$y - $track_width / 2}] [expr {[lindex $xs end] + 0.3}] \
        [expr {$y + $track_width / 2}]
    set track_y($net) $y
    set track_left($net) $left
}

# no two risers of unlike nets within metal2 spacing
set spans {}
foreach r $risers {
    lassign $r net rx ry
    lappend spans [list $net $rx [expr {min($ry, $track_y($net)) - 0.2}] [expr {max($ry, $track_y($net)) + 0.2}]]
}
foreach a $spans {
    foreach b $spans {
        lassign $a net_a xa ya1 ya2
        lassign $b net_b xb yb1 yb2
        if {$net_a eq $net_b || abs($xa - $xb) >= $riser + 0.14} continue
        if {$ya2 + 0.14 > $yb1 && $yb2 + 0.14 > $ya1} { error "risers $net_a and $net_b cross at x $xa" }
    }
}

# ---- ports, in the schematic's order ----
foreach net $ports { pin $net m3 0.3 $track_y($net) }
pin vss m1 0.3 [expr {$outer_top / 2}]
foreach net {modeb hl nand} { netlabel $net m3 [expr {$track_left($net) + 0.2}] $track_y($net) }

select top cell
gds write $cell
quit -noprompt
