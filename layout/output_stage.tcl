load output_stage -force

source layout/draw.tcl

# a label on an inner net, for the benches that probe it (xout.dummys)
proc netlabel {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# PLAN
# Bottom up: the steering pair, both cascodes in one ring over the pair, the dummy load over the
# dummy cascode, and the hold mirror at the left of the cascodes. The segment gate switches stand
# in their own ring at the left of the pair. OUT and ibias leave at the right edge, inp, inn, the
# mod bits, vdd, the four tails and ndac at the left, vdda and vcasc at the top.
set left -15.3
set right 47.0
set top 48.5

# STEERING PAIR
# One row of four segments, one for each mod DAC group, each on its own diffusion whose source
# strips are its own tail. Fingers of 5 x 0.15 um in units of two around their drain, and ABBA
# blocks of four units (A xpair*p, drain ibias; B xpair*n, drain dummys), one block a mA. The kit
# puts the gate contact of even fingers at the bottom and of odd ones at the top, so a poly bridge
# past the drain strip's end joins each unit's two fingers: at the top for A, at the bottom for B.
# A metal1 piece over each segment's A contacts and one under its B contacts make that segment's
# two gate nets. The unused contact of each unit is grown to the least metal1 area. A dummy finger
# on its own diffusion at each row end has its gate and both strips on the ring (vss); a dummy
# shorted on a tail instead would carry that tail's whole diffusion once more in the extracted
# netlist.
# Each segment's A and B units share one centroid, block by block, so a linear gradient cancels
# in every segment. A takes both end fingers of each segment, beside the diffusion's ends (2 of its
# 4, 8 or 16 fingers), and B none. Dummy fingers stand at the row's ends only.
# Straps across the row, metal2 under metal3: ibias on top (metal3 2.7 um), dummys in the middle
# (1.5 um), each side carrying 8 mA at most: 4 via1 cuts on each drain strip (0.5 mA a strip at
# 8 mA), over 200 via2 cuts a strap. With the metal2 in parallel, the dummys strap is 0.023 ohm/um
# and its far drain strip sits 3.1 mV from the left riser; the ibias strap is 0.014 ohm/um, 1.3 mV
# from the far strip to the right riser.
set px 10.0
set py 4.2
set pyd [expr {$py + 0.44}]

proc sx {x j} { expr {$x + 0.145 + 0.48*$j} }
proc fc {x k} { expr {$x + 0.385 + 0.48*$k} }

# Tail straps. A metal2 strap over the source strips takes a via2 block at its left end, and a
# metal3 track runs from there to the left edge below the row. The tracks are nested, the nearest
# segment's on top, so that none crosses another. Tails that are on move together, as every
# segment runs 1 mA per 20 um a side, so the tracks lie at the least spacing.
# Every source strip has two via1 cuts at least, because a strip between two units of one side
# carries 0.5 mA. On the 1 mA straps they stand 0.3 um above the strap.
# Metal2 at 2.8 mA/um needs 0.36, 0.72 and 1.43 um for 1, 2 and 4 mA, and the 1 mA straps are
# 0.38 um to hold their via2 row. Via2 at 0.48 mA a cut needs 3, 5 and 9 cuts. The metal3 tracks
# are four times what density asks (0.6, 1.2 and 2.4 um), because each mV lost on them comes off
# the DAC's headroom under the tail, while their few fF are small against the tail's 12 to 44 fF
# of strips. At the density limit they dropped 1.8 to 9.8 mV.
#
# Resistance from the drawn metal (metal2 0.125, metal3 0.047 ohm/sq; via1 4.5, via2 3.41 ohm
# a cut), each segment at its full current, from the far source strip to the pin:
#   tail and tail0 (1 mA): strap 4.1 um of metal2 0.38 um = 1.31 ohm end to end, 0.39 mV at the
#     far strip; via1 2 cuts a strip = 2.25 ohm, 1.13 mV at 0.5 mA; via2 3 cuts = 1.14 ohm, 1.14 mV;
#     track of metal3 0.6 um, 22 squares = 1.0 ohm, 1.0 mV (tail0 30 squares, 1.4 mV).
#     Far strip to pin 3.7 mV (tail0 4.1 mV).
#   tail1 (2 mA): strap 7.9 um of metal2 0.72 um = 1.36 ohm, 0.82 mV; via1 2 cuts, 1.13 mV; via2
#     5 cuts = 0.68 ohm, 1.36 mV; track of metal3 1.2 um, 21 squares = 0.97 ohm, 1.95 mV. Far
#     strip to pin 5.3 mV.
#   tail2 (4 mA): strap 15.6 um of metal2 1.43 um = 1.36 ohm, 2.36 mV; via1 4 cuts = 1.13 ohm,
#     0.56 mV; via2 9 cuts = 0.38 ohm, 1.52 mV; track of metal3 2.4 um, 16 squares = 0.74 ohm,
#     2.95 mV. Far strip to pin 7.4 mV.
# The mod DAC's outputs sit that much below the pair's sources. The extraction keeps capacitance
# only, so the benches do not see it.
#   segment tail    blocks  strap  via2 rows x columns  track bottom  width
set segments {
    xpair    tail    1      0.38   1 3                  -1.65         0.6
    xpair0   tail0   1      0.38   1 3                  -2.55         0.6
    xpair1   tail1   2      0.72   1 5                  -4.05         1.2
    xpair2   tail2   4      1.43   3 3                  -6.75         2.4
}
set x $px
foreach {name tail blocks strap rows columns track width} $segments {
    set nf [expr {8*$blocks}]
    place $name $x $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $nf guard 0

    for {set u 0} {$u < 4*$blocks} {incr u} {
        set f1 [expr {2*$u}]
        set f2 [expr {2*$u + 1}]
        set d [sx $x $f2]
        if {$u % 4 == 0 || $u % 4 == 3} {
            via via1 [expr {$d - 0.13}] [expr {$pyd + 3.6}] [expr {$d + 0.13}] [expr {$pyd + 4.9}]
            draw poly [expr {[fc $x $f1] - 0.075}] [expr {$pyd + 5.11}] [fc $x $f2] [expr {$pyd + 5.44}]
            draw m1 [expr {[fc $x $f2] - 0.145}] [expr {$pyd + 5.16}] [expr {[fc $x $f2] + 0.145}] [expr {$pyd + 5.9}]
            draw m1 [expr {[fc $x $f1] - 0.2}] [expr {$pyd - 0.39}] [expr {[fc $x $f1] + 0.2}] [expr {$pyd - 0.16}]
        } else {
            via via1 [expr {$d - 0.13}] [expr {$pyd + 1.85}] [expr {$d + 0.13}] [expr {$pyd + 3.15}]
            draw poly [fc $x $f1] [expr {$pyd - 0.44}] [expr {[fc $x $f2] + 0.075}] [expr {$pyd - 0.11}]
            draw m1 [expr {[fc $x $f1] - 0.145}] [expr {$pyd - 0.9}] [expr {[fc $x $f1] + 0.145}] [expr {$pyd - 0.16}]
            draw m1 [expr {[fc $x $f2] - 0.2}] [expr {$pyd + 5.16}] [expr {[fc $x $f2] + 0.2}] [expr {$pyd + 5.39}]
        }
    }

    # tail strap and its track
    set ys [expr {$pyd + 0.1}]
    set yt [expr {$ys + $strap}]
    set yv [expr {$ys + 0.05 + max($strap - 0.1, 0.58)}]
    for {set j 0} {$j <= $nf} {incr j 2} {
        via via1 [expr {[sx $x $j] - 0.13}] [expr {$ys + 0.05}] [expr {[sx $x $j] + 0.13}] $yv
    }
    draw m2 [expr {$x + 0.015}] $ys [expr {[sx $x $nf] + 0.13}] $yt
    set yc [expr {($ys + $yt)/2}]
    set half [expr {0.2*$rows - 0.06}]
    via via2 [expr {$x + 0.065}] [expr {$yc - $half}] [expr {$x + 0.4*$columns - 0.055}] [expr {$yc + $half}]
    set tb [expr {$pyd + $track}]
    draw m3 [expr {$x + 0.015}] $tb [expr {$x + 0.015 + $width}] [expr {$yc + $half + 0.025}]
    draw m3 $left $tb [expr {$x + 0.015 + $width}] [expr {$tb + $width}]

    # gate pieces, A over the row and B under it, each with its via at the segment's left end
    draw m1 [expr {$x - 0.05}] [expr {$pyd + 5.6}] [expr {[fc $x [expr {$nf - 1}]] + 0.145}] [expr {$pyd + 5.9}]
    via via1 $x [expr {$pyd + 5.6}] [expr {$x + 0.4}] [expr {$pyd + 5.9}]
    draw m1 [expr {$x - 0.05}] [expr {$pyd - 0.9}] [expr {[fc $x [expr {$nf - 4}]] + 0.145}] [expr {$pyd - 0.6}]
    via via1 $x [expr {$pyd - 0.9}] [expr {$x + 0.4}] [expr {$pyd - 0.6}]

    set segment($name) $x
    set last $x
    set x [expr {$x + 0.48*$nf + 0.59}]
}

# dummies and ring
place xpaird_1 [expr {$px - 1.03}] $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
place xpaird_2 $x $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
ring 7.8 0.84 45.15 11.5
draw m1 7.8 [expr {$pyd - 0.39}] [expr {$px - 0.33}] [expr {$pyd + 5.39}]
draw m1 [expr {$x + 0.03}] [expr {$pyd - 0.39}] 45.15 [expr {$pyd + 5.39}]

# dummys strap, out to the left riser
draw m2 [expr {[sx $px 3] - 0.2}] [expr {$pyd + 1.75}] [expr {[sx $last 29] + 0.2}] [expr {$pyd + 3.25}]
draw m3 6.5 [expr {$pyd + 1.75}] [expr {[sx $last 29] + 0.2}] [expr {$pyd + 3.25}]
via via2 [sx $px 3] [expr {$pyd + 1.9}] [sx $last 29] [expr {$pyd + 3.1}]
# ibias strap, out to the right riser
draw m2 [expr {[sx $px 1] - 0.2}] [expr {$pyd + 3.55}] [expr {[sx $last 31] + 0.2}] [expr {$pyd + 5.05}]
draw m3 [expr {[sx $px 1] - 0.2}] [expr {$pyd + 3.6}] [expr {[sx $last 31] + 0.2}] [expr {$pyd + 6.3}]
via via2 [sx $px 1] [expr {$pyd + 3.75}] [sx $last 31] [expr {$pyd + 4.9}]

# SEGMENT GATE SWITCHES
# Two rows about a gate channel: the switches into the A gates (from inp) on top, their outputs on
# tracks above the row, and the switches into the B gates (from inn) mirrored below. The two devices
# of a column share a gate, joined across the channel on metal1 and tapped to its channel track.
# The channel's metal2 tracks carry vdd, mod0n, mod1n, mod2n, mod0, mod1, mod2 and vss, top down.
# One n-well holds every pfet, with its tap strip in the channel tied to the vdd track.
#
# Transmission gates sized per mA of their segment put the same RC before every segment's gates
# on a side: 3 um n and 3 um p per mA on the A side, 1 um n and 3 um p on the B side, bit 2's in
# two fingers. The inputs stand next to the pins, so inp and inn run over the eight transmission
# gates only. The pull-downs and inverters stand past the well, on the way
# to the pair.
#
# Output tracks, metal2 0.3 um at 0.47 um pitch, nested like the tail tracks: above the row gp,
# g0p, g1p and g2p from the row up, each running on to its segment and down onto its A piece;
# below the row gn, g0n, g1n and g2n from the row down, each rising outside the switch ring onto
# a level under the pair, nearest segment on top, and up onto its B piece. The B runs are longer
# by that rise, about 11 um of metal2.
set cx -14.1
set yb 3.9
set yt -0.1
array set level {
    inp 10.95  gp 11.42  g0p 11.89  g1p 12.36  g2p 12.83
    inn -7.45  gn -7.92  g0n -8.39  g1n -8.86  g2n -9.33
    vdd 3.45  mod0n 2.98  mod1n 2.51  mod2n 2.04  mod0 1.57  mod1 1.10  mod2 0.63  vss 0.16
}
set ringtop 13.45
set ringbottom -10.0
ring [expr {$cx - 1.0}] $ringbottom 7.0 $ringtop
draw m1 7.0 5.0 7.8 6.0

proc reach {net x} {
    global span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) a b
    set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

proc tap_via {x y} {
    via via1 [expr {$x - 0.13}] [expr {$y + 0.02}] [expr {$x + 0.13}] [expr {$y + 0.28}]
}

# strip at s from the diffusion edge to its track, up (side 1) or down (side -1)
proc to_track {s edge y side} {
    if {$side > 0} {
        draw m1 [expr {$s - 0.115}] [expr {$edge - 0.1}] [expr {$s + 0.115}] [expr {$y + 0.28}]
    } else {
        draw m1 [expr {$s - 0.115}] [expr {$y + 0.02}] [expr {$s + 0.115}] [expr {$edge + 0.1}]
    }
    tap_via $s $y
}

# A two-finger device's unused gate contact sits past the diffusion over its middle and outer
# strips. The middle strip reaches its track on metal2, and the outer one hops the contact on
# metal2 and goes on in metal1.
proc middle_to_track {s edge y side} {
    if {$side > 0} {
        via via1 [expr {$s - 0.13}] [expr {$edge - 0.5}] [expr {$s + 0.13}] [expr {$edge - 0.24}]
        draw m2 [expr {$s - 0.13}] [expr {$edge - 0.55}] [expr {$s + 0.13}] [expr {$y + 0.3}]
    } else {
        via via1 [expr {$s - 0.13}] [expr {$edge + 0.24}] [expr {$s + 0.13}] [expr {$edge + 0.5}]
        draw m2 [expr {$s - 0.13}] $y [expr {$s + 0.13}] [expr {$edge + 0.55}]
    }
}

proc hop_to_track {s edge pad y side} {
    if {$side > 0} {
        set land [expr {$edge + $pad + 0.145}]
        via via1 [expr {$s - 0.13}] [expr {$edge - 1.0}] [expr {$s + 0.13}] [expr {$edge - 0.74}]
        via via1 [expr {$s - 0.13}] $land [expr {$s + 0.13}] [expr {$land + 0.26}]
        draw m2 [expr {$s - 0.13}] [expr {$edge - 1.05}] [expr {$s + 0.13}] [expr {$land + 0.31}]
        draw m1 [expr {$s - 0.115}] $land [expr {$s + 0.115}] [expr {$y + 0.28}]
    } else {
        set land [expr {$edge - $pad - 0.145}]
        via via1 [expr {$s - 0.13}] [expr {$edge + 0.74}] [expr {$s + 0.13}] [expr {$edge + 1.0}]
        via via1 [expr {$s - 0.13}] [expr {$land - 0.26}] [expr {$s + 0.13}] $land
        draw m2 [expr {$s - 0.13}] [expr {$land - 0.31}] [expr {$s + 0.13}] [expr {$edge + 1.05}]
        draw m1 [expr {$s - 0.115}] [expr {$y + 0.02}] [expr {$s + 0.115}] $land
    }
    tap_via $s $y
}

# Columns, x from cx. Gate contacts face the channel: the upper row's at the bottom, the lower
# row's at the top. Widths are a finger's, upper row then lower row.
#   x      type nf w    gate   upper  strips        lower  strips
set columns {
    0.0    n 1 3 1  vdd    xbgpn  {inp gp}        xbgnn  {inn gn}
    1.1    n 1 3 1  mod0   xs0pn  {inp g0p}       xs0nn  {inn g0n}
    2.2    n 1 6 2  mod1   xs1pn  {inp g1p}       xs1nn  {inn g1n}
    3.3    n 2 6 2  mod2   xs2pn  {g2p inp g2p}   xs2nn  {g2n inn g2n}
    4.95   p 2 6 6  mod2n  xs2pp  {g2p inp g2p}   xs2np  {g2n inn g2n}
    6.6    p 1 6 6  mod1n  xs1pp  {inp g1p}       xs1np  {inn g1n}
    7.7    p 1 3 3  mod0n  xs0pp  {inp g0p}       xs0np  {inn g0n}
    8.8    p 1 3 3  vss    xbgpp  {inp gp}        xbgnp  {inn gn}
    17.45  n 1 1 1  mod0n  xoff0p {g0p vss}       xoff0n {g0n vss}
    18.55  n 1 1 1  mod1n  xoff1p {g1p vss}       xoff1n {g1n vss}
    19.65  n 1 1 1  mod2n  xoff2p {g2p vss}       xoff2n {g2n vss}
}
foreach {dx type nf wu wl gate upper up lower down} $columns {
    set x [expr {$cx + $dx}]
    set device sky130_fd_pr__${type}fet_01v8
    if {$type eq "n"} {
        lassign {0.145 0.16 0.39 0.44 0.13 0.22 0.24 0.72} first inner outer base single pad1 pad2 far
    } else {
        lassign {0.325 0.205 0.435 0.5 0.31 0.40 0.42 0.90} first inner outer base single pad1 pad2 far
    }
    if {$nf == 1} {
        place $upper $x [expr {$yb - $base}] $device w $wu l 0.15 nf 1 guard 0 topc 0
        place $lower $x [expr {$yt - $wl - $single}] $device w $wl l 0.15 nf 1 guard 0 botc 0
        set upad [expr {$x + $pad1}]
        set lpad $upad
        set pitch 0.44
    } else {
        # the kit alternates a two-finger device's contacts: a poly bridge past the middle strip's
        # end joins the far finger to the channel side, and the far contact grows to the least area
        place $upper $x [expr {$yb - $base}] $device w $wu l 0.15 nf 2 guard 0
        place $lower $x [expr {$yt - $wl - $base}] $device w $wl l 0.15 nf 2 guard 0
        set c1 [expr {$x + $pad2 + 0.145}]
        set c2 [expr {$x + $far + 0.145}]
        draw poly $c1 [expr {$yb - 0.45}] [expr {$c2 + 0.075}] [expr {$yb - 0.1}]
        draw poly [expr {$c1 - 0.075}] [expr {$yt + 0.1}] $c2 [expr {$yt + 0.44}]
        draw m1 [expr {$c2 - 0.19}] [expr {$yb + $wu + $inner}] [expr {$c2 + 0.19}] [expr {$yb + $wu + $outer}]
        draw m1 [expr {$c1 - 0.19}] [expr {$yt - $wl - $outer}] [expr {$c1 + 0.19}] [expr {$yt - $wl - $inner}]
        set upad [expr {$x + $pad2}]
        set lpad [expr {$x + $far}]
        set pitch 0.48
    }

    # gate join across the channel, tapped to the gate's track
    if {$upad == $lpad} {
        draw m1 $upad [expr {$yt + $inner}] [expr {$upad + 0.29}] [expr {$yb - $inner}]
    } else {
        draw m1 $upad 2.6 [expr {$upad + 0.29}] [expr {$yb - $inner}]
        draw m1 $lpad [expr {$yt + $inner}] [expr {$lpad + 0.29}] 2.9
        draw m1 $upad 2.6 [expr {$lpad + 0.29}] 2.9
    }
    tap_via [expr {$lpad + 0.145}] $level($gate)

    # strips to their tracks, the upper row's up and the lower row's down
    foreach row {1 -1} nets [list $up $down] edge [list [expr {$yb + $wu}] [expr {$yt - $wl}]] {
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $nets $j]
            set s [expr {$x + $first + $pitch*$j}]
            if {$net eq "vss"} {
                set y [expr {$row > 0 ? $ringtop : $ringbottom}]
                draw m1 [expr {$s - 0.115}] [expr {min($edge, $y) - 0.1}] [expr {$s + 0.115}] [expr {max($edge, $y) + 0.1}]
                continue
            }
            reach $net $s
            if {$nf == 2 && $j == 1} {
                middle_to_track $s $edge $level($net) $row
            } elseif {$nf == 2 && $j == 1 + $row} {
                hop_to_track $s $edge $outer $level($net) $row
            } else {
                to_track $s $edge $level($net) $row
            }
        }
    }
}

# well and its tap strip in the channel
draw nwell [expr {$cx + 4.95}] -6.6 [expr {$cx + 9.89}] 10.4
draw nwell [expr {$cx + 9.89}] 1.8 [expr {$cx + 13.19}] 6.21
draw nsd [expr {$cx + 5.3}] 2.0 [expr {$cx + 12.8}] 2.8
draw li [expr {$cx + 5.3}] 2.0 [expr {$cx + 12.8}] 2.8
draw nsc [expr {$cx + 5.5}] 2.2 [expr {$cx + 12.6}] 2.6
draw mcon [expr {$cx + 6.47}] 2.2 [expr {$cx + 6.67}] 2.6
draw m1 [expr {$cx + 6.42}] 2.1 [expr {$cx + 6.72}] [expr {$level(vdd) + 0.3}]
tap_via [expr {$cx + 6.57}] $level(vdd)

# Inverters, upper row only: p k in the well beside the switches, n k past its edge. Each pair's
# drains meet on a metal1 bar over the row, bit 2's innermost and lowest, and the bar returns to
# the channel through a gap between the n devices.
#   bit  p      n      bar   return
foreach {k pdx ndx bar return} {
    0    9.9    16.35  7.0   15.92
    1    11.0   15.0   6.55  14.55
    2    12.1   13.6   6.1   13.15
} {
    set xp [expr {$cx + $pdx}]
    set xn [expr {$cx + $ndx}]
    place xinv${k}p $xp [expr {$yb - 0.5}] sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0
    place xinv${k}n $xn [expr {$yb - 0.44}] sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0

    set y $level(mod$k)
    draw m1 [expr {$xp + 0.40}] $y [expr {$xp + 0.69}] [expr {$yb - 0.205}]
    tap_via [expr {$xp + 0.545}] $y
    draw m1 [expr {$xn + 0.22}] $y [expr {$xn + 0.51}] [expr {$yb - 0.16}]
    tap_via [expr {$xn + 0.365}] $y

    set drainp [expr {$xp + 0.765}]
    set drainn [expr {$xn + 0.145}]
    draw m1 [expr {$drainp - 0.115}] [expr {$yb + 1.9}] [expr {$drainp + 0.115}] [expr {$bar + 0.3}]
    draw m1 [expr {$drainn - 0.115}] [expr {$yb + 0.9}] [expr {$drainn + 0.115}] [expr {$bar + 0.3}]
    draw m1 [expr {$drainp - 0.115}] $bar [expr {$drainn + 0.115}] [expr {$bar + 0.3}]
    set y $level(mod${k}n)
    draw m1 [expr {$cx + $return}] $y [expr {$cx + $return + 0.3}] [expr {$bar + 0.3}]
    tap_via [expr {$cx + $return + 0.15}] $y

    via via1 [expr {$xp + 0.195}] 4.6 [expr {$xp + 0.455}] 4.86
    via via1 [expr {$xn + 0.455}] 4.27 [expr {$xn + 0.715}] 4.53
}

# vdd bar over the inverters' p sources, down onto the vdd track; vss bar over the n sources
# and the pull-downs' sources
draw m2 [expr {$cx + 10.095}] $level(vdd) [expr {$cx + 12.555}] 4.91
foreach dx {17.45 18.55 19.65} {
    via via1 [expr {$cx + $dx + 0.455}] 4.27 [expr {$cx + $dx + 0.715}] 4.53
}
draw m2 [expr {$cx + 14.055}] 4.22 [expr {$cx + 20.365}] 4.58

# channel tracks; vss starts on the ring
foreach {net x1 x2} [list \
    vdd $left [expr {$cx + 10.355}] \
    mod0n [expr {$cx + 8.0}] [expr {$cx + 18.0}] \
    mod1n [expr {$cx + 6.9}] [expr {$cx + 19.1}] \
    mod2n [expr {$cx + 5.75}] [expr {$cx + 20.2}] \
    mod0 $left [expr {$cx + 16.9}] \
    mod1 $left [expr {$cx + 15.55}] \
    mod2 $left [expr {$cx + 14.15}] \
    vss [expr {$cx - 1.15}] [expr {$cx + 9.55}]] {
    draw m2 $x1 $level($net) $x2 [expr {$level($net) + 0.3}]
}
tap_via [expr {$cx - 1.0}] $level(vss)

# inp and inn from the pins over the transmission gates
foreach net {inp inn} {
    draw m2 $left $level($net) [expr {[lindex $span($net) 1] + 0.13}] [expr {$level($net) + 0.3}]
}

# A tracks, on to their segments and down onto the A pieces
foreach {net name} {gp xpair g0p xpair0 g1p xpair1 g2p xpair2} {
    set x $segment($name)
    set y $level($net)
    draw m2 [expr {[lindex $span($net) 0] - 0.13}] $y [expr {$x + 0.4}] [expr {$y + 0.3}]
    draw m2 $x [expr {$pyd + 5.55}] [expr {$x + 0.4}] [expr {$y + 0.3}]
}

# B tracks, out of the ring, up outside it, along under the pair and up onto the B pieces
#   net  segment  rise  level under the pair
foreach {net name rise under} {
    gn   xpair    8.0   3.69
    g0n  xpair0   8.45  3.15
    g1n  xpair1   8.9   2.6
    g2n  xpair2   9.35  2.05
} {
    set x $segment($name)
    set y $level($net)
    draw m2 [expr {[lindex $span($net) 0] - 0.13}] $y [expr {$rise + 0.3}] [expr {$y + 0.3}]
    draw m2 $rise $y [expr {$rise + 0.3}] [expr {$under + 0.3}]
    draw m2 $rise $under [expr {$x + 0.4}] [expr {$under + 0.3}]
    draw m2 $x $under [expr {$x + 0.4}] [expr {$pyd - 0.55}]
}

# CASCODES
# xcascdummy at the left, xcascout at the right, 18 fingers of 20 x 0.5 um each, in one ring.
# Metal1 runs the full length of every strip from the kit, with 55 mcon a strip, and a via1 column
# lays metal2 over each strip's full length too (62 cuts). Metal3 straps cross them: the drain
# strap over the middle of the fingers and a source strap over each end, so a strip carries half
# its current each way. Current densities at 17 mA (9 + 8): a strip's half carries 0.94 mA against
# 1.73 mA for its metal1 and metal2; the OUT stack has 558 via1 and 63 via2 cuts (59 and 36 needed).
#
# Resistance from the drawn metal (metal1 and metal2 0.125, metal3 0.047 ohm/sq; mcon 9.3, via1 4.5,
# via2 3.41 ohm a cut), for xcascout at 12 mA (17 mA):
#   drain strip: 20 um of metal1 0.36 um (widened by the via1 column) = 6.94 ohm, in parallel with
#     19.9 um of metal2 0.26 um = 9.57 ohm: 4.02 ohm end to end, 2.01 ohm a half. 1.33 mA a strip
#     (1.89), 0.67 mA a half spread along it: 0.67 mV (0.95) at the strip's ends, 0.45 mV mean.
#   per drain strip, mcon 55 cuts = 0.17 ohm, 0.23 mV; via1 62 cuts = 0.07 ohm, 0.10 mV; via2 7 cuts
#     = 0.49 ohm, 0.65 mV (0.92).
#   source strip: the same 4.02 ohm, 1.33 mA (1.89) split to the two end straps: 0.67 mV (0.95).
#   OUT strap, metal3 3 um over the nine drain strips (0.0157 ohm/um): 1.19 mV (1.68) from the far
#     strip; OUT run on to the edge, 3.9 um of metal3 3 um = 0.061 ohm, 0.74 mV (1.04).
#   Drain side, far finger to the OUT port: 3.6 mV (5.1). That is the loss of the cascode's margin
#   (Vds less Vdsat), against its 0.115 V at ss and 12 mA (make transfer on the schematic).
#   Source side (ibias), which moves the source node and the bias DAC, not the cascode's Vds:
#     end straps metal3 4.5 um (0.0104 ohm/um), far strip to the join 0.52 mV (0.73); the join,
#     14 um of metal3 3 um = 0.22 ohm, 1.32 mV (1.86) for the top strap's 6 mA (8.5); lower strap
#     on to the riser, 7.7 um = 0.08 ohm, 0.48 mV (0.68). Riser metal3 3 um, bottom strap to the
#     pair's ibias strap and the ibias port run 5.7 um = 0.09 ohm (17 mA at most, 1.5 mV), and
#     the run to the edge 7.8 um = 0.12 ohm (9 mA of bias at most, 1.1 mV).
set cy 14.26
set cyd [expr {$cy + 0.44}]
set cxd 10.0
set cxo 29.51
place xcascdummy $cxd $cy sky130_fd_pr__nfet_g5v0d10v5 w 20 l 0.5 nf 18 guard 0
place xcascout $cxo $cy sky130_fd_pr__nfet_g5v0d10v5 w 20 l 0.5 nf 18 guard 0
ring 7.8 12.5 46.22 36.9

foreach cx [list $cxd $cxo] {
    for {set j 0} {$j <= 18} {incr j} {
        set s [expr {$cx + 0.145 + 0.79*$j}]
        via via1 [expr {$s - 0.13}] [expr {$cyd + 0.1}] [expr {$s + 0.13}] [expr {$cyd + 19.9}]
        if {$j % 2 == 0} {
            via via2 [expr {$s - 0.14}] [expr {$cyd + 0.3}] [expr {$s + 0.14}] [expr {$cyd + 2.8}]
            via via2 [expr {$s - 0.14}] [expr {$cyd + 17.2}] [expr {$s + 0.14}] [expr {$cyd + 19.7}]
        } else {
            via via2 [expr {$s - 0.14}] [expr {$cyd + 8.6}] [expr {$s + 0.14}] [expr {$cyd + 11.4}]
        }
    }
}
# gates: one metal1 bar over the top contacts and one over the bottom ones, joined in the gap,
# vcasc up to the top edge on metal2
draw m1 [expr {$cxd + 0.31}] [expr {$cyd + 20.16}] [expr {$cxo + 14.2}] [expr {$cyd + 20.6}]
draw m1 [expr {$cxd + 0.31}] [expr {$cyd - 0.6}] [expr {$cxo + 14.2}] [expr {$cyd - 0.16}]
draw m1 26.6 [expr {$cyd - 0.6}] 27.4 [expr {$cyd + 20.6}]
via via1 26.8 [expr {$cyd + 20.2}] 27.2 [expr {$cyd + 20.56}]
draw m2 26.8 [expr {$cyd + 20.15}] 27.2 $top

# xcascdummy: dummys straps at both ends, joined at the left by the riser from the pair (metal3 3 um,
# 8 mA at most)
draw m3 6.5 [expr {$cyd - 1.5}] [expr {$cxd + 14.7}] [expr {$cyd + 3.0}]
draw m3 6.5 [expr {$cyd + 17.0}] [expr {$cxd + 14.7}] [expr {$cyd + 21.5}]
draw m3 6.5 [expr {$pyd + 1.75}] 9.5 [expr {$cyd + 21.5}]
draw m3 [expr {$cxd + 0.6}] [expr {$cyd + 8.5}] [expr {$cxd + 13.9}] [expr {$cyd + 11.5}]
# xcascout: ibias straps at both ends (metal3 4.5 um, 30 mA), joined in the gap (metal3 3 um,
# 0.22 ohm); the ibias riser (metal3 3 um, 20 mA) comes up from the pair's strap and the ibias
# port run onto the lower one
draw m3 25.5 [expr {$cyd - 1.5}] [expr {$cxo + 14.7}] [expr {$cyd + 3.0}]
draw m3 25.5 [expr {$cyd + 17.0}] [expr {$cxo + 14.7}] [expr {$cyd + 21.5}]
draw m3 25.5 [expr {$cyd - 1.5}] 28.5 [expr {$cyd + 21.5}]
draw m3 36.2 [expr {$pyd + 3.6}] 39.2 [expr {$cyd + 3.0}]
# ibias port run: metal3 3 um, 7.8 um = 0.12 ohm, 1.1 mV at 9 mA of bias
draw m3 39.2 [expr {$pyd + 3.6}] $right [expr {$pyd + 6.6}]
# OUT: the drain strap runs on to the right edge, metal3 3 um (20 mA), 0.061 ohm from the last strip
draw m3 [expr {$cxo + 0.6}] [expr {$cyd + 8.5}] $right [expr {$cyd + 11.5}]

# HOLD MIRROR
# One finger of 18 x 1 um in its own ring: source to the ring, gate (ndac) to the left edge on
# metal2, drain down its strip on metal2 and along the foot of the cascode ring, under the
# strips' metal2, to the dummys riser
set hx 2.5
set hy [expr {$cy + 1.0}]
place xhold $hx $hy sky130_fd_pr__nfet_01v8 w 18 l 1 nf 1 guard 0
ring 0.9 [expr {$hy - 1.2}] 5.2 [expr {$hy + 20.1}]
foreach y {4.0 9.0 14.0} {
    draw m1 0.9 [expr {$hy + $y}] [expr {$hx + 0.26}] [expr {$hy + $y + 1.0}]
}
via via1 [expr {$hx + 1.305}] [expr {$hy + 1.0}] [expr {$hx + 1.565}] [expr {$hy + 18.0}]
draw m2 [expr {$hx + 1.305}] 13.5 [expr {$hx + 1.565}] [expr {$hy + 1.0}]
draw m2 [expr {$hx + 1.305}] 13.5 9.35 14.3
via via2 6.7 13.55 9.3 14.25
draw m1 [expr {$hx + 0.31}] [expr {$hy - 0.65}] [expr {$hx + 1.27}] [expr {$hy + 0.28}]
via via1 [expr {$hx + 0.5}] [expr {$hy - 0.6}] [expr {$hx + 1.1}] [expr {$hy - 0.3}]
draw m2 $left [expr {$hy - 0.65}] [expr {$hx + 1.15}] [expr {$hy - 0.25}]

# DUMMY LOAD
# Two standard 5.73 um res_high_po segments of 3.15 um in parallel over the dummy cascode. Their lower
# heads (dummy) take a via stack up to metal4, which comes down onto the dummy cascode's drain strap;
# their upper heads (vdda) go to the top edge on metal2.
set rx1 11.5
set rx2 [expr {$rx1 + 6.21}]
set ry 39.1
place xrdummya $rx1 $ry sky130_fd_pr__res_high_po_5p73 w 5.73 l 3.15 guard 0
place xrdummyb $rx2 $ry sky130_fd_pr__res_high_po_5p73 w 5.73 l 3.15 guard 0
ring 10.3 37.9 24.64 47.62
foreach rx [list $rx1 $rx2] {
    via via1 [expr {$rx + 0.2}] [expr {$ry + 0.25}] [expr {$rx + 5.53}] [expr {$ry + 1.9}]
    via via1 [expr {$rx + 0.2}] [expr {$ry + 5.4}] [expr {$rx + 5.53}] [expr {$ry + 7.05}]
}
draw m2 [expr {$rx1 + 0.1}] [expr {$ry + 0.15}] [expr {$rx2 + 5.63}] [expr {$ry + 2.0}]
via via2 [expr {$rx1 + 0.3}] [expr {$ry + 0.3}] [expr {$rx2 + 5.43}] [expr {$ry + 1.85}]
via via3 [expr {$rx1 + 0.4}] [expr {$ry + 0.4}] [expr {$rx2 + 5.33}] [expr {$ry + 1.8}]
# dummy, 8 mA at most: 160 via1, 112 via2 and 84 via3 cuts at the heads, 132 via3 on the strap,
# metal4 9 um; vdda on metal2 11.8 um with 160 via1 cuts
draw m4 13.0 [expr {$cyd + 8.6}] 22.0 [expr {$ry + 2.0}]
via via3 13.1 [expr {$cyd + 8.7}] 21.9 [expr {$cyd + 11.3}]
draw m2 [expr {$rx1 + 0.1}] [expr {$ry + 5.3}] [expr {$rx2 + 5.63}] $top

# SUBSTRATE RINGS, joined on metal1
draw m1 20.0 11.5 21.0 12.5
draw m1 15.0 36.9 16.0 37.9
draw m1 5.2 26.5 7.8 27.5
draw m1 20.0 -2.11 24.0 0.84

# PORTS
foreach net {inp inn mod0 mod1 mod2 vdd} {
    pin $net m2 $left $level($net) [expr {$left + 0.5}] [expr {$level($net) + 0.3}]
}
pin out m3 [expr {$right - 0.5}] [expr {$cyd + 8.5}] $right [expr {$cyd + 11.5}]
foreach {name tail blocks strap rows columns track width} $segments {
    pin $tail m3 $left [expr {$pyd + $track}] [expr {$left + 0.5}] [expr {$pyd + $track + $width}]
}
pin ibias m3 [expr {$right - 0.5}] [expr {$pyd + 3.6}] $right [expr {$pyd + 6.6}]
pin ndac m2 $left [expr {$hy - 0.65}] [expr {$left + 0.5}] [expr {$hy - 0.25}]
pin vcasc m2 26.8 [expr {$top - 0.5}] 27.2 $top
pin vdda m2 [expr {$rx1 + 0.1}] [expr {$top - 0.5}] [expr {$rx2 + 5.63}] $top
pin vss m1 20.0 -2.11 24.0 -1.61
netlabel dummys m3 6.5 16.5 9.5 17.5
netlabel dummy m3 [expr {$cxd + 1.0}] [expr {$cyd + 9.5}] [expr {$cxd + 2.0}] [expr {$cyd + 10.5}]

select top cell
file mkdir build/layout
cd build/layout
gds write output_stage
save output_stage
quit -noprompt
