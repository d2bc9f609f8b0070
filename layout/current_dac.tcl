load current_dac -force

source layout/draw.tcl

# UNIT MIRRORS
# One row, dummies at both ends, every unit drawn r0 so all fingers face one way. Groups share
# the row centre: the 4 on columns 0 2 6 8, the 2 on 1 and 7, the 1 on 4, base and spare on 3
# and 5. Gates contact at the bottom only, which leaves the drain strips free to rise.
# Even strips are the source (vss), odd strips the unit's drain.
set xa 24.0
set pitch 9.4
set ym 7.0
array set line_y {gate2 2.2  gate1 3.0  gate0 3.8  gatespare 4.6  ndac 5.4}
set units {
    xunit2a 0 gate2      60
    xunit1a 1 gate1      60
    xunit2b 2 gate2      60
    xbase   3 ndac       60
    xunit0  4 gate0      60
    xspare  5 gatespare  60
    xunit2c 6 gate2      60
    xunit1b 7 gate1      60
    xunit2d 8 gate2      60
}

# one guard ring round the mirrors, the cascodes and the gate lines
ring [expr {$xa - 3.15}] 1.0 [expr {$xa + 86.38}] 155.7

foreach {name column gate w} $units {
    set x [expr {$xa + $pitch*$column}]
    place $name $x $ym sky130_fd_pr__nfet_01v8 w $w l 1 nf 6 guard 0 topc 0

    # metal2 over every strip, the sources up into the vss bus and the drains to the drain strap
    set j 0
    foreach sx [strips $x 1.29 7] {
        via via1 [expr {$sx - 0.13}] [expr {$ym + 0.6}] [expr {$sx + 0.13}] [expr {$ym + $w + 0.3}]
        if {$j % 2 == 0} {
            draw m2 [expr {$sx - 0.5}] [expr {$ym + 0.5}] [expr {$sx + 0.5}] [expr {$ym + $w + 0.4}]
            via via2 [expr {$sx - 0.3}] [expr {$ym + 0.7}] [expr {$sx + 0.3}] [expr {$ym + $w + 0.2}]
        } else {
            draw m2 [expr {$sx - 0.5}] [expr {$ym + 0.5}] [expr {$sx + 0.5}] 69.1
        }
        incr j
    }
    draw m2 [expr {$x + 0.935}] 67.9 [expr {$x + 7.095}] 69.1

    # gate strap over the finger pads, and a stub down to the unit's gate line
    draw m1 [expr {$x + 0.31}] [expr {$ym - 0.4}] [expr {$x + 7.72}] [expr {$ym + 0.28}]
    set y1 $line_y($gate)
    draw m1 [expr {$x + 3.8}] $y1 [expr {$x + 4.3}] [expr {$ym - 0.4}]
    via via1 [expr {$x + 3.92}] [expr {$y1 + 0.07}] [expr {$x + 4.18}] [expr {$y1 + 0.43}]
}

# dummies, every terminal on vss
foreach x [list [expr {$xa - 2.15}] [expr {$xa + 83.8}]] {
    place dummy_[expr {int($x)}] $x $ym sky130_fd_pr__nfet_01v8 w 60 l 1 nf 1 guard 0 topc 0
    draw m1 [expr {$x + 0.03}] [expr {$ym + 0.05}] [expr {$x + 1.55}] [expr {$ym + 0.6}]
    foreach sx [strips $x 1.29 2] {
        via via1 [expr {$sx - 0.13}] [expr {$ym + 0.6}] [expr {$sx + 0.13}] [expr {$ym + 60.3}]
        draw m2 [expr {$sx - 0.5}] [expr {$ym + 0.5}] [expr {$sx + 0.5}] [expr {$ym + 60.4}]
        via via2 [expr {$sx - 0.3}] [expr {$ym + 0.7}] [expr {$sx + 0.3}] [expr {$ym + 60.2}]
    }
}

# SUBSTRATE TAPS
# A tap in every gap between unit columns keeps each unit within 15 um of one (LU.2). Its
# metal2 joins the sources on either side.
for {set column 0} {$column < 8} {incr column} {
    set x [expr {$xa + $pitch*$column + 8.465}]
    draw psd $x [expr {$ym + 0.44}] [expr {$x + 0.5}] [expr {$ym + 60.44}]
    draw li $x [expr {$ym + 0.44}] [expr {$x + 0.5}] [expr {$ym + 60.44}]
    draw psc [expr {$x + 0.15}] [expr {$ym + 0.64}] [expr {$x + 0.35}] [expr {$ym + 60.24}]
    draw mcon [expr {$x + 0.15}] [expr {$ym + 0.64}] [expr {$x + 0.35}] [expr {$ym + 60.24}]
    draw m1 $x [expr {$ym + 0.44}] [expr {$x + 0.5}] [expr {$ym + 60.44}]
    via via1 [expr {$x + 0.12}] [expr {$ym + 0.6}] [expr {$x + 0.38}] [expr {$ym + 60.3}]
    draw m2 [expr {$x - 0.165}] [expr {$ym + 0.5}] [expr {$x + 0.635}] [expr {$ym + 60.4}]
}

# GATE LINES
# Under the row, each running from its switch riser to its farthest unit
foreach {gate x1 x2} {
    gate2      16.8 103.5
    gate1      15.6 94.1
    gate0      14.4 65.9
    gatespare  18.0 75.3
    ndac       19.2 56.5
} {
    draw m2 $x1 $line_y($gate) $x2 [expr {$line_y($gate) + 0.5}]
}

# VSS BUS
# Metal3 over the whole mirror row, tapped at its centre by a 20 um strap to the pin.
# Worked from the drawn metal at 47 mohm/sq with all nine units on (9 mA), by a sheet solve
# on a 0.25 um grid: strap 0.017 ohm and 0.16 mV, worst point of the bus 0.45 mV from the pin,
# unit means 0.37 (centre) to 0.43 mV (ends). A unit's 1 mA then crosses 596 via2 (3.4 ohm),
# about 740 via1 (4.5 ohm) and 670 mcon (9.3 ohm) on its source strips, under 0.03 mV more.
# So the worst unit sits 0.48 mV above the pin and the units within 0.06 mV of each other.
draw m3 21.3 7.44 109.9 67.44
draw m3 55.615 0.0 75.615 7.6

# guard ring tied into the strap
via via1 56.1 0.85 75.1 1.15
via via2 56.1 0.85 75.1 1.15

# UNIT CASCODES
# Above their mirrors in the same order, two fingers of 84 um, drain on the middle strip. The
# kit alternates the gate contacts of short fingers, so a poly bridge ties finger 0 to finger
# 1's top contact and every gate is reached from the ncasc strap on top. The unused bottom pad
# is grown to the least metal1 area. Sixteen metal2 straps alternate source and drain up the
# fingers, so no point of a strip is more than 5.3 um of metal1 from a strap of its own net.
# Source straps hang on a metal2 spine from the mirror's drain strap, drain straps feed the
# riser (48 source via1, 24 drain via1 and 112 via2 cuts a unit).
set yc 69.5
foreach {name column gate w} $units {
    set x [expr {$xa + $pitch*$column}]
    set xc [expr {$x + 4.4}]
    set cascode [string map {xunit xc xbase xcbase xspare xcspare} $name]
    place $cascode $xc $yc sky130_fd_pr__nfet_01v8 w 84 l 0.18 nf 2 guard 0
    draw poly [expr {$xc + 0.295}] [expr {$yc + 84.515}] [expr {$xc + 0.95}] [expr {$yc + 84.88}]
    draw m1 [expr {$xc + 0.24}] [expr {$yc - 0.05}] [expr {$xc + 0.53}] [expr {$yc + 0.28}]

    # tap beside the cascode, tied up to the ring
    draw psd [expr {$x + 3.2}] [expr {$yc + 0.44}] [expr {$x + 3.7}] [expr {$yc + 84.44}]
    draw li [expr {$x + 3.2}] [expr {$yc + 0.44}] [expr {$x + 3.7}] [expr {$yc + 84.44}]
    draw psc [expr {$x + 3.35}] [expr {$yc + 0.64}] [expr {$x + 3.55}] [expr {$yc + 84.24}]
    draw mcon [expr {$x + 3.35}] [expr {$yc + 0.64}] [expr {$x + 3.55}] [expr {$yc + 84.24}]
    draw m1 [expr {$x + 3.2}] [expr {$yc + 0.44}] [expr {$x + 3.7}] [expr {$yc + 84.44}]
    via via1 [expr {$x + 3.3}] [expr {$yc + 83.2}] [expr {$x + 3.6}] [expr {$yc + 84.2}]
    draw m2 [expr {$x + 3.2}] [expr {$yc + 83.1}] [expr {$x + 3.7}] 155.9
    via via1 [expr {$x + 3.32}] 155.55 [expr {$x + 3.58}] 155.85

    lassign [strips $xc 0.48 3] source_1 drain source_2
    for {set i 0} {$i < 16} {incr i} {
        set ys [expr {$yc + 3.065 + 5.25*$i}]
        if {$i % 2 == 0} {
            draw m2 [expr {$x + 0.935}] [expr {$ys - 0.6}] [expr {$x + 5.95}] [expr {$ys + 0.6}]
            foreach sx [list $source_1 $source_2] {
                via via1 [expr {$sx - 0.13}] [expr {$ys - 0.5}] [expr {$sx + 0.13}] [expr {$ys + 0.5}]
            }
        } else {
            draw m2 [expr {$x + 4.8}] [expr {$ys - 0.6}] [expr {$x + 9.3}] [expr {$ys + 0.6}]
            via via1 [expr {$drain - 0.13}] [expr {$ys - 0.5}] [expr {$drain + 0.13}] [expr {$ys + 0.5}]
            via via2 [expr {$x + 6.2}] [expr {$ys - 0.45}] [expr {$x + 9.1}] [expr {$ys + 0.45}]
        }
    }
    draw m2 [expr {$x + 0.935}] 67.9 [expr {$x + 2.935}] [expr {$yc + 3.065 + 5.25*14 + 0.6}]
    draw m3 [expr {$x + 6.1}] [expr {$yc + 3.065 + 5.25 - 0.6}] [expr {$x + 9.2}] 151.9
}

# ncasc strap over the top gate contacts, out to the left edge on metal3 over the tap ties
draw m1 [expr {$xa + 5.0}] [expr {$yc + 84.6}] [expr {$xa + $pitch*8 + 5.5}] [expr {$yc + 85.2}]
via via1 [expr {$xa + 5.0}] [expr {$yc + 84.7}] [expr {$xa + 5.5}] [expr {$yc + 85.1}]
via via2 [expr {$xa + 5.0}] [expr {$yc + 84.7}] [expr {$xa + 5.5}] [expr {$yc + 85.1}]
draw m3 0.0 [expr {$yc + 84.7}] [expr {$xa + 5.5}] [expr {$yc + 85.1}]

# OUT LINES
# One output a group. The single units' risers run on to their pins at the top edge. The pairs'
# and quads' risers end in via3 on their own metal4 line above the ring, the two 2.9 um apart,
# crossing other risers only at right angles. Both line pins sit in the gaps beside the centre
# riser. The lines are wide for their current, because a few fF more on a tail cost less than the
# compliance that a narrow line's drop takes: at 0.34 and 0.6 um they dropped 7.3 mV.
# The risers stand beside the cascodes, not over them. Over the source strips they added 5 fF
# a unit between the output and the unit's drain node.
# Worked from the drawn metal at 47 mohm/sq and 3.4 ohm a via3 cut, with 1 mA a unit. A riser
# drops 0.56 mV from its top drain strap to its lowest, and its via3 field (about 35 cuts)
# 0.1 mV. The extracted benches carry no wire resistance, so these drops come on top of their
# compliance. The 6 mA DAC's output resistance is 9.1 to 11.9 kohm over the corners (compliance
# bench), 55 to 72 kohm a unit, so 2 mV between two units moves their currents apart by 0.003 %.
set ytop 163.0

# base, 0 and spare, each alone on its output, 0.73 mV from the pin to the lowest drain strap
foreach column {3 4 5} {
    set x [expr {$xa + $pitch*$column}]
    draw m3 [expr {$x + 6.1}] 151.9 [expr {$x + 9.2}] $ytop
}

# group risers up to their metal4 line
proc out_line {columns y1 y2} {
    global xa pitch
    foreach column $columns {
        set x [expr {$xa + $pitch*$column}]
        draw m3 [expr {$x + 6.1}] 151.9 [expr {$x + 9.2}] $y2
        via via3 [expr {$x + 6.2}] [expr {$y1 + 0.005}] [expr {$x + 9.1}] [expr {$y2 - 0.005}]
    }
    set x1 [expr {$xa + $pitch*[lindex $columns 0] + 6.1}]
    set x2 [expr {$xa + $pitch*[lindex $columns end] + 9.2}]
    draw m4 $x1 $y1 $x2 $y2
}

# out1, 2.0 um, 1.4 ohm end to end. The pin riser and its via3 field drop 0.63 mV at 2 mA, and
# the line 0.55 mV to xc1b and 0.77 mV to xc1a, so the two drains sit 1.8 and 2.1 mV below the pin.
out_line {1 7} 155.0 157.0
draw m3 72.9 155.0 75.0 $ytop
via via3 72.975 155.005 74.925 156.995

# out2, 2.5 um, 1.5 ohm end to end. From the pin the line drops 0.53 mV to xc2b, 0.88 mV to xc2a
# and xc2c and 1.24 mV to xc2d, so the four drains sit 1.2 to 1.9 mV below the pin.
out_line {0 2 6 8} 159.9 162.4
draw m4 64.25 162.4 64.85 $ytop

# SWITCHES
# One row a bit, left to right: inverter n, off n, gate n, then in the well gate p and inverter p.
# Gate tracks below the devices, drain and source tracks above.
set xs 2.5
ring 0.5 7.5 13.5 49.5

# one well for the eight p devices, its tap strip on the right tied to vdd row by row
draw nwell [expr {$xs + 4.9}] 8.5 [expr {$xs + 10.4}] 48.5
draw nsd [expr {$xs + 8.9}] 9.5 [expr {$xs + 9.7}] 48.0
draw li [expr {$xs + 8.9}] 9.5 [expr {$xs + 9.7}] 48.0
draw nsc [expr {$xs + 9.1}] 9.7 [expr {$xs + 9.5}] 47.8
draw mcon [expr {$xs + 9.1}] 9.7 [expr {$xs + 9.5}] 47.8
draw m1 [expr {$xs + 8.9}] 9.5 [expr {$xs + 9.7}] 48.0

# the two rings share vss
draw m1 13.5 7.9 20.85 8.5

array set track {
    bk   {0.3 0.7}   bkn_gate {1.1 1.5}
    vss  {5.2 5.6}   ndac {6.0 6.4}   gate {6.8 7.2}   bkn {7.6 8.0}   vdd {8.4 8.8}
}
foreach {bit y riser gate} {
    b0     9  14.4 gate0
    b1    19  15.6 gate1
    b2    29  16.8 gate2
    spare 39  18.0 gatespare
} {
    set yd [expr {$y + 2.1}]
    set suffix [string map {b ""} $bit]
    foreach {name dx device w} [list \
        xinv$suffix   0.0 nfet 1 \
        xoff$suffix   1.6 nfet 1 \
        xtg${suffix}n 3.2 nfet 2 \
        xtg${suffix}p 5.6 pfet 2 \
        xinv${suffix}p 7.2 pfet 2] {
        place $name [expr {$xs + $dx}] $yd sky130_fd_pr__${device}_01v8 w $w l 0.15 nf 1 guard 0 topc 0
    }

    # gate pads down to the bk and bkn tracks
    foreach {dx pad net} {0.0 0.22 bk  1.6 0.22 bkn_gate  3.2 0.22 bk  5.6 0.40 bkn_gate  7.2 0.40 bk} {
        set px [expr {$xs + $dx + $pad}]
        lassign $track($net) t1 t2
        draw m1 $px [expr {$y + $t1}] [expr {$px + 0.29}] [expr {$yd + 0.28}]
        via via1 [expr {$px + 0.015}] [expr {$y + $t1 + 0.02}] [expr {$px + 0.275}] [expr {$y + $t2 - 0.02}]
    }

    # strips up to their tracks
    foreach {sx top net} {
        0.145 1.44 bkn   0.585 1.44 vss
        1.745 1.44 gate  2.185 1.44 vss
        3.345 2.44 ndac  3.785 2.44 gate
        5.925 2.5  ndac  6.365 2.5  gate
        7.525 2.5  bkn   7.965 2.5  vdd
    } {
        set sx [expr {$xs + $sx}]
        lassign $track($net) t1 t2
        draw m1 [expr {$sx - 0.115}] [expr {$yd + $top}] [expr {$sx + 0.115}] [expr {$y + $t2 - 0.02}]
        via via1 [expr {$sx - 0.13}] [expr {$y + $t1 + 0.02}] [expr {$sx + 0.13}] [expr {$y + $t2 - 0.02}]
    }

    # bkn from the inverter drains down to the gate track
    draw m1 [expr {$xs - 0.9}] [expr {$y + 1.1}] [expr {$xs - 0.6}] [expr {$y + 8.0}]
    via via1 [expr {$xs - 0.88}] [expr {$y + 1.12}] [expr {$xs - 0.62}] [expr {$y + 1.48}]
    via via1 [expr {$xs - 0.88}] [expr {$y + 7.62}] [expr {$xs - 0.62}] [expr {$y + 7.98}]

    foreach {net x1 x2} [list \
        bk 0.0 [expr {$xs + 7.95}] \
        bkn_gate [expr {$xs - 0.95}] [expr {$xs + 6.35}] \
        vss 0.3 [expr {$xs + 2.4}] \
        ndac [expr {$xs + 3.1}] 19.8 \
        gate [expr {$xs + 1.5}] [expr {$riser + 0.6}] \
        bkn [expr {$xs - 0.95}] [expr {$xs + 7.7}] \
        vdd [expr {$bit eq "b0" ? 0.0 : $xs + 7.7}] [expr {$xs + 9.7}]] {
        lassign $track($net) t1 t2
        draw m2 $x1 [expr {$y + $t1}] $x2 [expr {$y + $t2}]
    }
    lassign $track(vss) t1 t2
    via via1 0.37 [expr {$y + $t1 + 0.02}] 0.63 [expr {$y + $t2 - 0.02}]
    lassign $track(vdd) t1 t2
    via via1 [expr {$xs + 9.17}] [expr {$y + $t1 + 0.02}] [expr {$xs + 9.43}] [expr {$y + $t2 - 0.02}]

    # riser from the gate track down to the unit gate line
    lassign $track(gate) t1 t2
    draw m3 $riser $line_y($gate) [expr {$riser + 0.6}] [expr {$y + $t2}]
    via via2 $riser [expr {$y + $t1}] [expr {$riser + 0.6}] [expr {$y + $t2}]
    via via2 $riser $line_y($gate) [expr {$riser + 0.6}] [expr {$line_y($gate) + 0.5}]

    lassign $track(ndac) t1 t2
    via via2 19.2 [expr {$y + $t1}] 19.8 [expr {$y + $t2}]
}

# ndac trunk from the pin to the base unit's line and every switch row
draw m3 19.2 0.0 19.8 45.4
via via2 19.2 5.4 19.8 5.9

# PORTS
pin b0 m2 0.0 9.3 0.5 9.7
pin b1 m2 0.0 19.3 0.5 19.7
pin b2 m2 0.0 29.3 0.5 29.7
pin spare m2 0.0 39.3 0.5 39.7
pin vdd m2 0.0 17.4 0.5 17.8
pin ndac m3 19.2 0.0 19.8 0.5
pin ncasc m3 0.0 154.2 0.5 154.6
pin outbase m3 58.3 162.5 61.4 163.0
pin outspare m3 77.1 162.5 80.2 163.0
pin out0 m3 67.7 162.5 70.8 163.0
pin out1 m3 72.9 162.5 75.0 163.0
pin out2 m4 64.25 162.5 64.85 163.0
pin vss m3 55.615 0.0 75.615 0.5

select top cell
file mkdir build/layout
cd build/layout
gds write current_dac
save current_dac
quit -noprompt
