# lasmira_lo_ac: LO couplers and gate resistors, gp half the mirror image of gn
#
# Coupler columns left (gp) and right (gn) of the centre line, two pieces each, the
# bottom plate's contact column facing out, where lop and lon enter. The gate resistors
# stand in the gap between the columns at its top, and vlo joins them on the centre line.

# sizes (um)
set cell lasmira_lo_ac
set capw 22.23
set resl 1.45
set gap 3.5                    ;# centre line to a column's metal3
set cappitch 23.5              ;# piece to piece in a column
set resx 1.5                   ;# centre line to a resistor
set resdrop 3.5                ;# column top to the resistors' centre
set ring 0.5                   ;# tap ring (psd)
set margin 1.0                 ;# drawing to ring

# helpers
proc f {v} {format %.3f $v}
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# via1 with its metal1 patch
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# metal1 up to metal4
proc via14 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc bbox {name} {
    select cell $name
    lmap v [box values] {magic::i2u $v}
}
proc pin {net layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $net c $layer
    port make
}

drc off
load $cell -force

# couplers: side -1 is gp (flipped), +1 is gn
foreach net {gp gn} side {-1 1} {
    foreach piece {1 2} {
        set name xc[string index $net 1]$piece
        set y0 [expr {($piece - 1)*$cappitch}]
        box values 0 [f $y0]um 0 [f $y0]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $capw l $capw
        lassign [bbox $name] x1 y1 x2 y2
        set capwidth [expr {$x2 - $x1}]
        set capheight [expr {$y2 - $y1}]
        if {$side < 0} {
            sideways
            move to [f [expr {-$gap - $capwidth}]]um [f $y0]um
        } else {
            move to [f $gap]um [f $y0]um
        }
    }
}
select clear
# within a piece: mimcap 0.2 in from the metal3 edge, top plate metal4 0.395 in on the
# column's inner side and 1.855 on its outer side, where the bottom plate's contact sits
set outer [expr {$gap + $capwidth}]
set plate1 [expr {$gap + 0.395}]
set plate2 [expr {$gap + $capwidth - 1.855}]
set top [expr {$cappitch + $capheight}]
foreach side {-1 1} {
    set xa [expr {$side*$gap}]
    set xb [expr {$side*$outer}]
    rect m3 [expr {min($xa, $xb)}] $capheight [expr {max($xa, $xb)}] $cappitch
    set xa [expr {$side*$plate1}]
    set xb [expr {$side*$plate2}]
    rect m4 [expr {min($xa, $xb)}] [expr {$capheight - 0.395}] \
        [expr {max($xa, $xb)}] [expr {$cappitch + 0.395}]
}

# gate resistors, top terminal to the gate, bottom to vlo
set yr [expr {$top - $resdrop}]
foreach net {gp gn} side {-1 1} {
    set x [expr {$side*$resx}]
    set name xr[string index $net 1]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $resl guard 0
    lassign [bbox $name] x1 y1 x2 y2
    set resheight [expr {$y2 - $y1}]
    move to [f [expr {$x - ($x2 - $x1)/2}]]um [f [expr {$yr - $resheight/2}]]um
    set yg [expr {$yr + $resheight/2 - 0.3}]
    via14 $x $yg
    set xa [expr {$side*$plate1}]
    rect m4 [expr {min($x, $xa)}] [expr {$yg - 0.3}] [expr {max($x, $xa)}] [expr {$yg + 0.3}]
}
select clear
set yv [expr {$yr - $resheight/2 + 0.3}]
rect m1 [expr {-$resx - 0.125}] [expr {$yv - 0.2}] [expr {$resx + 0.125}] [expr {$yv + 0.2}]

# tap ring
set rx2 [expr {$outer + $margin + $ring}]
set rx1 [expr {-$rx2}]
set ry1 [expr {-$margin - $ring}]
set ry2 [expr {$top + $margin + $ring}]
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 [expr {$ry1 + $ring}] \
        $rx1 [expr {$ry2 - $ring}] $rx2 $ry2 \
        $rx1 $ry1 [expr {$rx1 + $ring}] $ry2 \
        [expr {$rx2 - $ring}] $ry1 $rx2 $ry2] {
    rect psd $x1 $y1 $x2 $y2
    set c [expr {($ring - 0.17)/2}]
    rect psc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# ports, in the schematic's order; lop and lon at the same place on each side
set ym [expr {($capheight + $cappitch)/2}]
foreach net {lop lon} side {-1 1} {
    set x [expr {$side*($outer - 0.5)}]
    pin $net m3 [expr {$x - 0.3}] [expr {$ym - 0.3}] [expr {$x + 0.3}] [expr {$ym + 0.3}]
}
foreach net {gp gn} side {-1 1} {
    set x [expr {$side*($plate1 + $plate2)/2}]
    pin $net m4 [expr {$x - 0.3}] [expr {$ym - 0.3}] [expr {$x + 0.3}] [expr {$ym + 0.3}]
}
pin vlo m1 -0.2 [expr {$yv - 0.2}] 0.2 [expr {$yv + 0.2}]
pin vss m1 [expr {$rx1 + 0.05}] [expr {$ym - 0.3}] [expr {$rx1 + $ring - 0.05}] [expr {$ym + 0.3}]

select top cell
gds write $cell
quit -noprompt
