load ctle -force

source layout/draw.tcl

# PLAN
# The p side left of the centre line and the n side mirrored on the right: at each edge a column of
# three MIM units, then their switches under the metal4 trunk of sp (sn), then the core. The core
# runs from the top: loads, input pair, degeneration, tails. The bit inverters, the common-mode
# resistors and the bottom pins share its foot.

# rows of the core, bottom up: tails, degeneration switches, input pair, lower loads
set yt2 20.0
set yt1 27.0
set ys 37.0
set yp 53.1
set yl 62.3

# a box and its image across the centre line
proc mirror {command layer x1 y1 x2 y2} {
    global xc
    $command $layer $x1 $y1 $x2 $y2
    $command $layer [expr {2*$xc - $x2}] $y1 [expr {2*$xc - $x1}] $y2
}

# SWITCHED CAPACITORS
# The kit's generator stops at 30 um a side, so each 20 x 50 um unit is two 20 x 25 um plates side
# by side on one bottom plate. Their top plates join on metal4 into a bar over the unit, and the
# bars hang on the sp (sn) trunk over the switch column.
set mim_w 20.0
set mim_l 25.0
set mim_x 2.5
set mim_y 3.0
set plate_w [expr {$mim_w + 1.86}]
set unit_h [expr {$mim_l + 0.4}]
set unit_pitch [expr {$unit_h + 2.2}]
set column_x2 [expr {$mim_x + 2*$plate_w}]
set switch_x [expr {$column_x2 + 2.28}]
set xc [expr {$switch_x + 47.5}]
set trunk_x2 [expr {$switch_x + 2.5}]

foreach {unit row} {0 0  1 1  2 2} {
    set uy [expr {$mim_y + $row*$unit_pitch}]
    foreach {side ux} [list p $mim_x n [expr {2*$xc - $column_x2}]] {
        for {set i 0} {$i < 2} {incr i} {
            set qx [expr {$ux + $i*$plate_w}]
            place xc$unit${side}_[expr {$i + 1}] $qx $uy sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l
            draw m4 [expr {$qx + 0.395}] [expr {$uy + $unit_h - 0.395}] [expr {$qx + $mim_w + 0.005}] [expr {$uy + $unit_h + 0.3}]
        }
    }
    mirror draw m4 [expr {$mim_x + 0.395}] [expr {$uy + $unit_h + 0.3}] $trunk_x2 [expr {$uy + $unit_h + 1.7}]
}
mirror draw m4 $switch_x [expr {$mim_y + $unit_h + 0.3}] $trunk_x2 [expr {$mim_y + 2*$unit_pitch + $unit_h + 1.7}]

# MIM SWITCHES
# One 8-finger switch beside each unit: odd strips to the unit's bottom plate, even strips to the
# column's ring. The kit alternates the gate contacts of short fingers, so a bar runs over each row
# of contacts and on to the unit's bit line (metal3, inside the ring).
set switch_dy [expr {$unit_h/2 - 5.44}]
array set bit_x [list eq0 [expr {$switch_x + 5.2}] eq1 [expr {$switch_x + 6.4}]]
ring [expr {$switch_x - 1.0}] [expr {$mim_y + $switch_dy - 1.5}] [expr {$switch_x + 7.9}] [expr {$mim_y + 2*$unit_pitch + $switch_dy + 12.5}]
ring [expr {2*$xc - $switch_x - 7.9}] [expr {$mim_y + $switch_dy - 1.5}] [expr {2*$xc - $switch_x + 1.0}] [expr {$mim_y + 2*$unit_pitch + $switch_dy + 12.5}]

foreach {unit row bit} {0 0 eq0  1 1 eq1  2 2 eq1} {
    set sy [expr {$mim_y + $row*$unit_pitch + $switch_dy}]
    place xk${unit}p $switch_x $sy sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 8 guard 0
    place xk${unit}n [expr {2*$xc - $switch_x - 4.13}] $sy sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 8 guard 0

    set j 0
    foreach sx [strips $switch_x 0.48 9] {
        if {$j % 2 == 0} {
            mirror via via1 [expr {$sx - 0.13}] [expr {$sy + 2.6}] [expr {$sx + 0.13}] [expr {$sy + 4.4}]
        } else {
            mirror via via1 [expr {$sx - 0.13}] [expr {$sy + 6.1}] [expr {$sx + 0.13}] [expr {$sy + 7.9}]
        }
        incr j
    }

    # source strap onto the ring, drain strap up to the bottom plate's tab
    mirror draw m2 [expr {$switch_x - 1.2}] [expr {$sy + 2.5}] [expr {$switch_x + 4.13}] [expr {$sy + 4.5}]
    mirror via via1 [expr {$switch_x - 1.13}] [expr {$sy + 2.6}] [expr {$switch_x - 0.87}] [expr {$sy + 4.4}]
    mirror draw m2 [expr {$switch_x - 0.6}] [expr {$sy + 6.0}] [expr {$switch_x + 4.13}] [expr {$sy + 8.0}]
    mirror draw m3 [expr {$column_x2 - 1.0}] [expr {$sy + 6.0}] [expr {$switch_x + 0.1}] [expr {$sy + 8.0}]
    mirror via via2 [expr {$switch_x - 0.5}] [expr {$sy + 6.2}] $switch_x [expr {$sy + 7.8}]

    # gate bars out to the bit line
    set line_x $bit_x($bit)
    mirror draw m1 [expr {$switch_x + 0.24}] [expr {$sy - 0.35}] [expr {$line_x + 0.6}] [expr {$sy + 0.28}]
    mirror draw m1 [expr {$switch_x + 0.24}] [expr {$sy + 10.6}] [expr {$line_x + 0.6}] [expr {$sy + 11.2}]
    foreach {y1 y2} [list [expr {$sy - 0.3}] $sy [expr {$sy + 10.75}] [expr {$sy + 11.05}]] {
        mirror via via1 [expr {$line_x + 0.1}] $y1 [expr {$line_x + 0.5}] $y2
        mirror via via2 [expr {$line_x + 0.1}] $y1 [expr {$line_x + 0.5}] $y2
    }
}

# each switch ring down to the outer ring
mirror draw m1 [expr {$switch_x + 0.5}] 1.0 [expr {$switch_x + 1.5}] [expr {$mim_y + $switch_dy - 1.5}]

# bit lines from the foot of the core
mirror draw m3 $bit_x(eq0) 3.0 [expr {$bit_x(eq0) + 0.6}] [expr {$mim_y + $switch_dy + 11.2}]
mirror draw m3 $bit_x(eq1) 4.0 [expr {$bit_x(eq1) + 0.6}] [expr {$mim_y + 2*$unit_pitch + $switch_dy + 11.2}]

# LOADS
# Ten segments a side in two rows of five, the p side left of the centre line and the n side
# mirrored, with a dummy column at each end tied to the top ring. The rows face each other with
# their output heads, which a metal1 bridge joins column by column under one output strap; pk0 runs
# over the outer heads and rises at the dummy column to the top edge.
set load_l 6.62
set load_h [expr {$load_l + 4.16}]
set yu [expr {$yl + $load_h + 0.48}]
set top [expr {max($yu + $load_h + 1.7, $mim_y + 3*$unit_pitch + 1.5)}]
set col0 [expr {$xc - 37.02}]

set k 0
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$col0 + 6.21*$i}]
    set mx [expr {2*$xc - $x - 5.73}]
    foreach y [list $yl $yu] {
        if {$i == 0} {
            place xrld_[expr {$k + 1}] $x $y sky130_fd_pr__res_high_po_5p73 w 5.73 l $load_l guard 0
            place xrld_[expr {$k + 3}] $mx $y sky130_fd_pr__res_high_po_5p73 w 5.73 l $load_l guard 0
        } else {
            place xrlp$k $x $y sky130_fd_pr__res_high_po_5p73 w 5.73 l $load_l guard 0
            place xrln$k $mx $y sky130_fd_pr__res_high_po_5p73 w 5.73 l $load_l guard 0
        }
        incr k
    }
    if {$i == 0} {
        set k 0
        mirror draw m1 [expr {$x + 0.02}] [expr {$yl + 0.06}] [expr {$x + 5.71}] [expr {$top - 0.5}]
        continue
    }
    mirror draw m1 [expr {$x + 0.02}] [expr {$yl + $load_h - 1.0}] [expr {$x + 5.71}] [expr {$yu + 1.0}]
    foreach {y1 y2} [list [expr {$yl + 0.3}] [expr {$yl + 1.85}] \
                          [expr {$yl + $load_h - 1.9}] [expr {$yu + 1.9}] \
                          [expr {$yu + $load_h - 1.85}] [expr {$yu + $load_h - 0.3}]] {
        mirror via via1 [expr {$x + 0.3}] $y1 [expr {$x + 5.43}] $y2
    }
}

# output straps over the bridges, pk0 straps over the outer heads
mirror draw m2 [expr {$col0 + 6.21}] [expr {$yl + $load_h - 2.0}] [expr {$xc - 0.3}] [expr {$yu + 2.0}]
mirror draw m2 [expr {$col0 + 0.5}] [expr {$yl + 0.2}] [expr {$xc - 0.3}] [expr {$yl + 1.95}]
mirror draw m2 [expr {$col0 + 0.5}] [expr {$yu + $load_h - 1.95}] [expr {$xc - 0.3}] [expr {$yu + $load_h - 0.2}]
mirror draw m3 [expr {$col0 + 1.0}] [expr {$yl + 0.2}] [expr {$col0 + 3.0}] $top
foreach y [list [expr {$yl + 0.3}] [expr {$yu + $load_h - 1.85}]] {
    mirror via via2 [expr {$col0 + 1.1}] $y [expr {$col0 + 2.9}] [expr {$y + 1.55}]
}

# INPUT PAIR
# ABBAABBA (A xm1p, B xm1n), six fingers a group, a dummy finger at each end, in one ring. Straps
# over the row from the bottom: sp, sn, outp, outn. The kit alternates the gate contacts of short
# fingers, so each group has a bar over its bottom contacts and one over its top ones, each dropped
# to its input's track: inp is the nearer track below and inn the nearer one above.
array set strap {sp {0.5 1.5}  sn {1.8 2.8}  outp {3.1 4.1}  outn {4.4 5.4}}
array set track {inp,low {-0.75 -0.35}  inn,low {-1.35 -0.95}  inn,high {6.2 6.6}  inp,high {6.8 7.2}}

ring [expr {$xc - 17.25}] [expr {$yp - 2.0}] [expr {$xc + 17.25}] [expr {$yp + 7.9}]
place xm1d_1 [expr {$xc - 16.245}] $yp sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
place xm1d_2 [expr {$xc + 15.515}] $yp sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
mirror draw m1 [expr {$xc - 17.25}] [expr {$yp + 0.05}] [expr {$xc - 15.545}] [expr {$yp + 5.83}]

foreach {name dx gate source drain} {
    xm1p_1 -14.885 inp sp outn
    xm1n_1 -11.085 inn sn outp
    xm1n_2  -7.285 inn sn outp
    xm1p_2  -3.485 inp sp outn
    xm1p_3   0.315 inp sp outn
    xm1n_3   4.115 inn sn outp
    xm1n_4   7.915 inn sn outp
    xm1p_4  11.715 inp sp outn
} {
    set x [expr {$xc + $dx}]
    place $name $x $yp sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 6 guard 0

    set j 0
    foreach sx [strips $x 0.48 7] {
        lassign $strap([lindex [list $source $drain] [expr {$j % 2}]]) y1 y2
        via via1 [expr {$sx - 0.13}] [expr {$yp + $y1 + 0.1}] [expr {$sx + 0.13}] [expr {$yp + $y2 - 0.1}]
        incr j
    }

    lassign $track($gate,low) y1 y2
    draw m1 [expr {$x + 0.24}] [expr {$yp + 0.05}] [expr {$x + 2.45}] [expr {$yp + 0.28}]
    draw m1 [expr {$x + 1.1}] [expr {$yp + $y1}] [expr {$x + 1.6}] [expr {$yp + 0.28}]
    via via1 [expr {$x + 1.2}] [expr {$yp + $y1 + 0.05}] [expr {$x + 1.5}] [expr {$yp + $y2 - 0.05}]
    lassign $track($gate,high) y1 y2
    draw m1 [expr {$x + 0.72}] [expr {$yp + 5.6}] [expr {$x + 2.93}] [expr {$yp + 5.83}]
    draw m1 [expr {$x + 1.6}] [expr {$yp + 5.6}] [expr {$x + 2.1}] [expr {$yp + $y2}]
    via via1 [expr {$x + 1.7}] [expr {$yp + $y1 + 0.05}] [expr {$x + 2.0}] [expr {$yp + $y2 - 0.05}]
}
foreach net {sp sn outp outn} {
    lassign $strap($net) y1 y2
    draw m2 [expr {$xc - 14.9}] [expr {$yp + $y1}] [expr {$xc + 14.9}] [expr {$yp + $y2}]
}

# The tracks below run on to the left edge; the ones above meet them at the row's left end.
foreach {net x} [list inp [expr {$xc - 19.0}] inn [expr {$xc - 20.2}]] {
    lassign $track($net,low) y1 y2
    draw m2 0.0 [expr {$yp + $y1}] [expr {$xc + 13.9}] [expr {$yp + $y2}]
    via via2 [expr {$x + 0.05}] [expr {$yp + $y1 + 0.05}] [expr {$x + 0.55}] [expr {$yp + $y2 - 0.05}]
    set low $y1
    lassign $track($net,high) y1 y2
    draw m2 $x [expr {$yp + $y1}] [expr {$xc + 13.9}] [expr {$yp + $y2}]
    via via2 [expr {$x + 0.05}] [expr {$yp + $y1 + 0.05}] [expr {$x + 0.55}] [expr {$yp + $y2 - 0.05}]
    draw m3 $x [expr {$yp + $low}] [expr {$x + 0.6}] [expr {$yp + $y2}]
}

# outputs rise from the drain straps through the loads' output straps to the top edge
foreach {x net} [list [expr {$xc - 2.6}] outp [expr {$xc + 1.4}] outn] {
    lassign $strap($net) y1 y2
    draw m3 $x [expr {$yp + $y1}] [expr {$x + 1.2}] $top
    via via2 [expr {$x - 0.5}] [expr {$yp + $y1 + 0.1}] [expr {$x + 1.7}] [expr {$yp + $y2 - 0.1}]
    via via2 [expr {$x + 0.1}] [expr {$yl + $load_h - 1.9}] [expr {$x + 1.1}] [expr {$yu + 1.9}]
}

# DEGENERATION
# One row between the sp strap (left) and the sn strap (right): the short switches at the ends, then
# rb, the two ra segments and r3, each side mirrored. xsa sits on the centre line between the halves
# of xsb. Tracks across the arms' inner heads cross to the centre.
set r3_l 0.51    ;# the kit cell fails poly.1a at exactly 0.5
set ra_l 3.36
set rb_l 3.13
set ytop [expr {$ys + 10.44}]
array set level {m3 -3.0  mc -5.3  md -5.95  mshort -6.6  ma -7.25  mb -7.9}

ring [expr {$xc - 38.5}] [expr {$ys - 2.5}] [expr {$xc + 38.5}] [expr {$ys + 13.2}]

foreach {left right dx length inner outer} [list \
    xrbp  xrbn  -28.36 $rb_l mc md \
    xrapb xranb -22.15 $ra_l ma mb \
    xrapa xrana -15.94 $ra_l ma mb \
    xr3p  xr3n   -9.73 $r3_l m3 m3] {
    set x [expr {$xc + $dx}]
    set y [expr {$ytop - $length - 4.16}]
    place $left $x $y sky130_fd_pr__res_high_po_5p73 w 5.73 l $length guard 0
    place $right [expr {2*$xc - $x - 5.73}] $y sky130_fd_pr__res_high_po_5p73 w 5.73 l $length guard 0
    mirror via via1 [expr {$x + 0.3}] [expr {$ytop - 1.74}] [expr {$x + 5.43}] [expr {$ytop - 0.34}]

    # inner head onto its track, on each side
    foreach {stub net} [list [expr {$x + 2.6}] $inner [expr {2*$xc - $x - 3.1}] $outer] {
        set t [expr {$ytop + $level($net)}]
        draw m1 $stub [expr {min($t - 0.4, $y + 0.1)}] [expr {$stub + 0.5}] [expr {max($t, $y + 0.8)}]
        via via1 [expr {$stub + 0.1}] [expr {$t - 0.35}] [expr {$stub + 0.4}] [expr {$t - 0.05}]
    }
}
mirror draw m2 [expr {$xc - 37.2}] [expr {$ytop - 1.84}] [expr {$xc - 4.0}] [expr {$ytop - 0.24}]

# short switches: even strips on sp (sn), odd strips on mshort
place xshort0 [expr {$xc - 37.13}] $ys sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 16 guard 0
place xshort1 [expr {$xc + 29.16}] $ys sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 16 guard 0
set t [expr {$ytop + $level(mshort)}]
set j 0
foreach sx [strips [expr {$xc - 37.13}] 0.48 17] {
    if {$j % 2 == 0} {
        mirror via via1 [expr {$sx - 0.13}] [expr {$ytop - 1.74}] [expr {$sx + 0.13}] [expr {$ytop - 0.34}]
    } else {
        mirror via via1 [expr {$sx - 0.13}] [expr {$t - 0.35}] [expr {$sx + 0.13}] [expr {$t - 0.05}]
    }
    incr j
}

# arm switches: xsb in two halves of two fingers around xsa
place xsb_1 [expr {$xc - 2.955}] $ys sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 2 guard 0
place xsa [expr {$xc - 1.105}] $ys sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 4 guard 0
place xsb_2 [expr {$xc + 1.705}] $ys sky130_fd_pr__nfet_01v8 w 10 l 0.15 nf 2 guard 0
foreach {x nets} [list [expr {$xc - 2.955}] {mc md mc} [expr {$xc - 1.105}] {ma mb ma mb ma} [expr {$xc + 1.705}] {md mc md}] {
    set j 0
    foreach sx [strips $x 0.48 [llength $nets]] {
        set t [expr {$ytop + $level([lindex $nets $j])}]
        via via1 [expr {$sx - 0.13}] [expr {$t - 0.35}] [expr {$sx + 0.13}] [expr {$t - 0.05}]
        incr j
    }
}

# tracks across the inner heads
foreach {net x1 x2} [list \
    m3     [expr {$xc - 9.5}]  [expr {$xc + 9.5}] \
    ma     [expr {$xc - 19.7}] [expr {$xc + 1.2}] \
    mb     [expr {$xc - 1.2}]  [expr {$xc + 19.7}] \
    mc     [expr {$xc - 25.9}] [expr {$xc + 2.6}] \
    md     [expr {$xc - 2.6}]  [expr {$xc + 25.9}] \
    mshort [expr {$xc - 37.0}] [expr {$xc + 37.0}]] {
    set t [expr {$ytop + $level($net)}]
    draw m2 $x1 [expr {$t - 0.4}] $x2 $t
}

# Gates: a bar over each row of contacts, dropped to eq0b (nearer) or eq1b lines below and above
# the row; a riser at each end joins the two lines of its bit to the inverters.
array set gate_line {eq0b,low {-0.9 -0.5}  eq1b,low {-1.6 -1.2}  eq0b,high {11.3 11.7}  eq1b,high {12.0 12.4}}
foreach {x bars low_stub high_stub net} [list \
    [expr {$xc - 37.13}] {0.24 7.73 0.24 7.73} 3.7 3.7 eq0b \
    [expr {$xc + 29.16}] {0.24 7.73 0.24 7.73} 3.77 3.77 eq1b \
    [expr {$xc - 2.955}] {} 0.19 0.67 eq0b \
    [expr {$xc - 1.105}] {0.24 1.49 0.72 1.97} 0.705 1.105 eq1b \
    [expr {$xc + 1.705}] {} 0.19 0.67 eq0b] {
    if {$bars ne ""} {
        lassign $bars b1 b2 t1 t2
        draw m1 [expr {$x + $b1}] [expr {$ys + 0.05}] [expr {$x + $b2}] [expr {$ys + 0.28}]
        draw m1 [expr {$x + $t1}] [expr {$ys + 10.6}] [expr {$x + $t2}] [expr {$ys + 10.83}]
    }
    lassign $gate_line($net,low) y1 y2
    set sx [expr {$x + $low_stub}]
    draw m1 $sx [expr {$ys + $y1}] [expr {$sx + 0.4}] [expr {$ys + 0.28}]
    via via1 [expr {$sx + 0.05}] [expr {$ys + $y1 + 0.05}] [expr {$sx + 0.35}] [expr {$ys + $y2 - 0.05}]
    lassign $gate_line($net,high) y1 y2
    set sx [expr {$x + $high_stub}]
    draw m1 $sx [expr {$ys + 10.6}] [expr {$sx + 0.4}] [expr {$ys + $y2}]
    via via1 [expr {$sx + 0.05}] [expr {$ys + $y1 + 0.05}] [expr {$sx + 0.35}] [expr {$ys + $y2 - 0.05}]
}
foreach {net x1 x2 riser} [list \
    eq0b [expr {$xc - 35.1}] [expr {$xc + 2.8}] [expr {$xc - 35.0}] \
    eq1b [expr {$xc - 0.45}] [expr {$xc + 35.1}] [expr {$xc + 34.4}]] {
    foreach end {low high} {
        lassign $gate_line($net,$end) y1 y2
        draw m2 $x1 [expr {$ys + $y1}] $x2 [expr {$ys + $y2}]
        via via2 [expr {$riser + 0.05}] [expr {$ys + $y1 + 0.05}] [expr {$riser + 0.55}] [expr {$ys + $y2 - 0.05}]
    }
}

# SP AND SN
# A metal3 riser a side, from the tails' drain straps through the degeneration straps to the pair's
# source straps; the MIM trunk joins it on metal4 at the row's middle.
foreach {x net} [list [expr {$xc - 8.6}] sp [expr {$xc + 7.4}] sn] {
    lassign $strap($net) y1 y2
    via via2 [expr {$x - 0.4}] [expr {$yp + $y1 + 0.1}] [expr {$x + 1.6}] [expr {$yp + $y2 - 0.1}]
    via via2 [expr {$x - 0.4}] [expr {$ytop - 1.74}] [expr {$x + 1.6}] [expr {$ytop - 0.34}]
    via via3 [expr {$x + 0.1}] [expr {$ys + 4.7}] [expr {$x + 1.1}] [expr {$ys + 6.3}]
}
mirror draw m4 $switch_x [expr {$ys + 4.5}] [expr {$xc - 7.4}] [expr {$ys + 6.5}]

# TAILS
# Two rows, ABBA over BAAB (A xmtp, B xmtn), eight fingers a group and a dummy finger at each row end,
# in one ring. Gates contact at the bottom on an nbias bar. Straps from the bottom: vss, sp, sn.
array set tail_strap {vss {0.6 1.8}  sp {2.2 3.4}  sn {3.8 5.0}}

ring [expr {$xc - 16.785}] [expr {$yt2 - 2.0}] [expr {$xc + 16.785}] [expr {$yt1 + 6.5}]
foreach {y names} [list $yt1 {xmtp_1 sp xmtn_1 sn xmtn_2 sn xmtp_2 sp} $yt2 {xmtn_3 sn xmtp_3 sp xmtp_4 sp xmtn_4 sn}] {
    set g 0
    foreach {name drain} $names {
        set x [expr {$xc - 14.105 + 7.2*$g}]
        place $name $x $y sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 8 guard 0 topc 0 botc 1
        set j 0
        foreach sx [strips $x 0.79 9] {
            lassign $tail_strap([lindex [list vss $drain] [expr {$j % 2}]]) y1 y2
            via via1 [expr {$sx - 0.13}] [expr {$y + $y1 + 0.1}] [expr {$sx + 0.13}] [expr {$y + $y2 - 0.1}]
            incr j
        }
        incr g
    }
    place xmtd_[expr {$y == $yt1 ? 1 : 3}] [expr {$xc - 15.785}] $y sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 1 guard 0 topc 0 botc 1
    place xmtd_[expr {$y == $yt1 ? 2 : 4}] [expr {$xc + 14.705}] $y sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 1 guard 0 topc 0 botc 1
    mirror draw m1 [expr {$xc - 16.785}] [expr {$y + 0.05}] [expr {$xc - 14.735}] [expr {$y + 5.44}]

    # nbias bar, straps, and the vss strap onto the ring and the vss risers
    draw m1 [expr {$xc - 13.795}] [expr {$y - 0.35}] [expr {$xc + 13.795}] [expr {$y + 0.28}]
    foreach net {sp sn} {
        lassign $tail_strap($net) y1 y2
        draw m2 [expr {$xc - 14.2}] [expr {$y + $y1}] [expr {$xc + 14.2}] [expr {$y + $y2}]
    }
    lassign $tail_strap(vss) y1 y2
    draw m2 [expr {$xc - 18.3}] [expr {$y + $y1}] [expr {$xc + 18.3}] [expr {$y + $y2}]
    mirror via via1 [expr {$xc - 16.915}] [expr {$y + $y1 + 0.1}] [expr {$xc - 16.655}] [expr {$y + $y2 - 0.1}]
    mirror via via2 [expr {$xc - 18.2}] [expr {$y + $y1 + 0.1}] [expr {$xc - 17.4}] [expr {$y + $y2 - 0.1}]
    foreach {x net} [list [expr {$xc - 8.6}] sp [expr {$xc + 7.4}] sn] {
        lassign $tail_strap($net) y1 y2
        via via2 [expr {$x - 0.4}] [expr {$y + $y1 + 0.1}] [expr {$x + 1.6}] [expr {$y + $y2 - 0.1}]
    }
    via via1 [expr {$xc - 12.2}] [expr {$y - 0.3}] [expr {$xc - 11.8}] $y
    via via2 [expr {$xc - 12.2}] [expr {$y - 0.3}] [expr {$xc - 11.8}] $y
}

# sp and sn risers, and the vss risers from the foot, tied to each ring they cross
foreach {x net} [list [expr {$xc - 8.6}] sp [expr {$xc + 7.4}] sn] {
    lassign $tail_strap($net) y1 y2
    lassign $strap($net) z1 z2
    draw m3 $x [expr {$yt2 + $y1}] [expr {$x + 1.2}] [expr {$yp + $z2}]
}
mirror draw m3 [expr {$xc - 18.3}] 0.2 [expr {$xc - 17.3}] [expr {$yp - 1.8}]
foreach y [list [expr {$ys - 2.5}] [expr {$yp - 2.0}]] {
    mirror via via1 [expr {$xc - 18.2}] [expr {$y - 0.15}] [expr {$xc - 17.4}] [expr {$y + 0.15}]
    mirror via via2 [expr {$xc - 18.2}] [expr {$y - 0.15}] [expr {$xc - 17.4}] [expr {$y + 0.15}]
}
draw m3 [expr {$xc - 12.3}] 0.0 [expr {$xc - 11.7}] [expr {$yt1 + 0.05}]

# BIT INVERTERS
# Two inverters over the bit lines, n below p, the p pair in one well with its tap on vdd. Each
# input drops to its bit line and each output to its line along the foot, which runs to the
# degeneration risers. The lines: vss strap at the edge, eq0, eq1, eq0b, eq1b.
array set foot {eq0 {3.0 3.5}  eq1 {4.0 4.5}  eq0b {5.0 5.5}  eq1b {6.0 6.5}}
set yn 8.0
set ypf 10.6

draw m2 [expr {$xc - 38.0}] 0.0 [expr {$xc + 38.0}] 2.0
via via1 [expr {$xc - 37.5}] 0.87 [expr {$xc + 37.5}] 1.13
mirror via via2 [expr {$xc - 18.2}] 0.2 [expr {$xc - 17.4}] 1.8

foreach {net x1 x2} [list \
    eq0  $bit_x(eq0) [expr {2*$xc - $bit_x(eq0)}] \
    eq1  $bit_x(eq1) [expr {2*$xc - $bit_x(eq1)}] \
    eq0b [expr {$xc - 35.0}] [expr {$xc - 24.8}] \
    eq1b [expr {$xc - 21.2}] [expr {$xc + 35.0}]] {
    lassign $foot($net) y1 y2
    draw m2 $x1 $y1 $x2 $y2
}
foreach net {eq0 eq1} {
    lassign $foot($net) y1 y2
    mirror via via2 [expr {$bit_x($net) + 0.05}] [expr {$y1 + 0.05}] [expr {$bit_x($net) + 0.55}] [expr {$y2 - 0.05}]
}
foreach {net riser} [list eq0b [expr {$xc - 35.0}] eq1b [expr {$xc + 34.4}]] {
    lassign $foot($net) y1 y2
    lassign $gate_line($net,high) z1 z2
    draw m3 $riser $y1 [expr {$riser + 0.6}] [expr {$ys + $z2}]
    via via2 [expr {$riser + 0.05}] [expr {$y1 + 0.05}] [expr {$riser + 0.55}] [expr {$y2 - 0.05}]
}

draw nwell [expr {$xc - 26.8}] [expr {$ypf - 0.3}] [expr {$xc - 19.4}] [expr {$ypf + 3.8}]
set xt [expr {$xc - 20.6}]
draw nsd $xt [expr {$ypf + 0.4}] [expr {$xt + 0.8}] [expr {$ypf + 3.0}]
draw li $xt [expr {$ypf + 0.4}] [expr {$xt + 0.8}] [expr {$ypf + 3.0}]
draw nsc [expr {$xt + 0.2}] [expr {$ypf + 0.6}] [expr {$xt + 0.6}] [expr {$ypf + 2.8}]
draw mcon [expr {$xt + 0.2}] [expr {$ypf + 0.6}] [expr {$xt + 0.6}] [expr {$ypf + 2.8}]
draw m1 $xt [expr {$ypf + 0.4}] [expr {$xt + 0.8}] 16.5
via via1 [expr {$xt + 0.1}] 15.1 [expr {$xt + 0.7}] 16.4

foreach {bit x} [list 0 [expr {$xc - 26.0}] 1 [expr {$xc - 22.0}]] {
    place xi${bit}n $x $yn sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0
    place xi${bit}p [expr {$x - 0.18}] $ypf sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0

    # gates joined between the two, input down to the bit line
    draw m1 [expr {$x - 0.6}] [expr {$yn + 1.29}] [expr {$x + 0.51}] [expr {$ypf + 0.295}]
    via via1 [expr {$x - 0.55}] [expr {$yn + 1.8}] [expr {$x - 0.25}] [expr {$yn + 2.1}]
    via via2 [expr {$x - 0.55}] [expr {$yn + 1.8}] [expr {$x - 0.25}] [expr {$yn + 2.1}]
    lassign $foot(eq$bit) y1 y2
    draw m3 [expr {$x - 0.6}] $y1 [expr {$x - 0.2}] [expr {$yn + 2.1}]
    via via2 [expr {$x - 0.55}] [expr {$y1 + 0.05}] [expr {$x - 0.25}] [expr {$y2 - 0.05}]

    # drains joined on metal2, output down to its line
    via via1 [expr {$x + 0.455}] [expr {$yn + 0.25}] [expr {$x + 0.715}] [expr {$yn + 1.0}]
    via via1 [expr {$x + 0.455}] [expr {$ypf + 0.7}] [expr {$x + 0.715}] [expr {$ypf + 2.3}]
    draw m2 [expr {$x + 0.45}] [expr {$yn + 0.2}] [expr {$x + 0.72}] [expr {$ypf + 2.35}]
    draw m2 [expr {$x + 0.45}] [expr {$yn + 0.2}] [expr {$x + 1.15}] [expr {$yn + 0.65}]
    via via2 [expr {$x + 0.85}] [expr {$yn + 0.25}] [expr {$x + 1.15}] [expr {$yn + 0.6}]
    lassign $foot(eq${bit}b) y1 y2
    draw m3 [expr {$x + 0.8}] $y1 [expr {$x + 1.2}] [expr {$yn + 0.625}]
    via via2 [expr {$x + 0.85}] [expr {$y1 + 0.05}] [expr {$x + 1.15}] [expr {$y2 - 0.05}]

    # sources: n down to the ring, p up to the vdd strap
    draw m1 [expr {$x + 0.03}] 0.8 [expr {$x + 0.26}] [expr {$yn + 1.13}]
    draw m1 [expr {$x + 0.03}] [expr {$ypf + 0.5}] [expr {$x + 0.26}] 16.5
    via via1 [expr {$x + 0.015}] 15.1 [expr {$x + 0.275}] 16.4
}

# COMMON-MODE RESISTORS
# Two segments in parallel, vdd on the upper heads, cm0 on the lower ones
set cm_l 2.43
set yc [expr {16.25 - $cm_l - 4.16}]
foreach {name x} [list xrcma [expr {$xc + 1.0}] xrcmb [expr {$xc + 7.21}]] {
    place $name $x $yc sky130_fd_pr__res_high_po_5p73 w 5.73 l $cm_l guard 0
    via via1 [expr {$x + 0.3}] 15.1 [expr {$x + 5.43}] 16.1
    via via1 [expr {$x + 0.3}] [expr {$yc + 0.3}] [expr {$x + 5.43}] [expr {$yc + 1.8}]
}
draw m2 [expr {$xc + 1.0}] [expr {$yc + 0.2}] [expr {$xc + 12.94}] [expr {$yc + 1.9}]
draw m3 [expr {$xc + 6.5}] 0.0 [expr {$xc + 7.5}] [expr {$yc + 1.9}]
via via2 [expr {$xc + 6.55}] [expr {$yc + 0.3}] [expr {$xc + 7.45}] [expr {$yc + 1.8}]

# vdd strap from the inverters to the resistors and the pin riser
draw m2 [expr {$xc - 27.0}] 15.0 [expr {$xc + 15.0}] 16.5
draw m3 [expr {$xc + 14.0}] 0.0 [expr {$xc + 15.0}] 16.5
via via2 [expr {$xc + 14.05}] 15.1 [expr {$xc + 14.95}] 16.4

# bit pins
foreach {net x} [list eq0 [expr {$xc - 32.0}] eq1 [expr {$xc - 30.6}]] {
    lassign $foot($net) y1 y2
    draw m3 $x 0.0 [expr {$x + 0.6}] $y2
    via via2 [expr {$x + 0.05}] [expr {$y1 + 0.05}] [expr {$x + 0.55}] [expr {$y2 - 0.05}]
}

# SUBSTRATE RING
ring 1.0 1.0 [expr {2*$xc - 1.0}] [expr {$top - 0.5}]

# PORTS
pin inp m2 0.0 [expr {$yp - 0.75}] 0.5 [expr {$yp - 0.35}]
pin inn m2 0.0 [expr {$yp - 1.35}] 0.5 [expr {$yp - 0.95}]
pin outp m3 [expr {$xc - 2.6}] [expr {$top - 0.5}] [expr {$xc - 1.4}] $top
pin outn m3 [expr {$xc + 1.4}] [expr {$top - 0.5}] [expr {$xc + 2.6}] $top
pin pk0p m3 [expr {$col0 + 1.0}] [expr {$top - 0.5}] [expr {$col0 + 3.0}] $top
pin pk0n m3 [expr {2*$xc - $col0 - 3.0}] [expr {$top - 0.5}] [expr {2*$xc - $col0 - 1.0}] $top
pin cm0 m3 [expr {$xc + 6.5}] 0.0 [expr {$xc + 7.5}] 0.5
pin eq0 m3 [expr {$xc - 32.0}] 0.0 [expr {$xc - 31.4}] 0.5
pin eq1 m3 [expr {$xc - 30.6}] 0.0 [expr {$xc - 30.0}] 0.5
pin nbias m3 [expr {$xc - 12.3}] 0.0 [expr {$xc - 11.7}] 0.5
pin vdd m3 [expr {$xc + 14.0}] 0.0 [expr {$xc + 15.0}] 0.5
pin vss m2 [expr {$xc - 5.0}] 0.0 [expr {$xc + 5.0}] 0.5

select top cell
file mkdir build/layout
cd build/layout
gds write ctle
save ctle
quit -noprompt
