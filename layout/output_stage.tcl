load output_stage -force

source layout/draw.tcl

# a label on an inner net, for the benches that probe it (xout.dummys)
proc netlabel {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# PLAN
# Bottom up: the steering pair, both cascodes in one ring over the pair, the dummy load over the
# dummy cascode, and the hold mirror at the left of the cascodes. OUT and ibias leave at the right
# edge, the gates, the four tails and ndac at the left, vdda and vcasc at the top.
set right 47.0
set top 48.5

# STEERING PAIR
# One row of four segments, one for each mod DAC group, each on its own diffusion whose source
# strips are its own tail. Fingers of 5 x 0.15 um in units of two around their drain, and ABBA
# blocks of four units (A xpair*p, drain ibias; B xpair*n, drain dummys), one block a mA. The kit
# puts the gate contact of even fingers at the bottom and of odd ones at the top, so a poly bridge
# past the drain strip's end joins each unit's two fingers: at the top for A (inp track above the
# row), at the bottom for B (inn track below). The unused contact of each unit is grown to the
# least metal1 area. A dummy finger on its own diffusion at each row end has its gate and both
# strips on the ring (vss); a dummy shorted on a tail instead would carry that tail's whole
# diffusion once more in the extracted netlist.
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
    draw m3 0.0 $tb [expr {$x + 0.015 + $width}] [expr {$tb + $width}]

    set last $x
    set x [expr {$x + 0.48*$nf + 0.59}]
}

# dummies and ring
place xpaird_1 [expr {$px - 1.03}] $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
place xpaird_2 $x $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
ring 7.8 0.84 45.15 11.5
draw m1 7.8 [expr {$pyd - 0.39}] [expr {$px - 0.33}] [expr {$pyd + 5.39}]
draw m1 [expr {$x + 0.03}] [expr {$pyd - 0.39}] 45.15 [expr {$pyd + 5.39}]

# gate tracks, to the left edge on metal2
draw m1 [expr {$px - 0.05}] [expr {$pyd + 5.6}] [expr {[fc $last 31] + 0.145}] [expr {$pyd + 5.9}]
via via1 $px [expr {$pyd + 5.6}] [expr {$px + 0.4}] [expr {$pyd + 5.9}]
draw m2 0.0 [expr {$pyd + 5.55}] [expr {$px + 0.4}] [expr {$pyd + 5.95}]
draw m1 [expr {$px - 0.05}] [expr {$pyd - 0.9}] [expr {[fc $last 28] + 0.145}] [expr {$pyd - 0.6}]
via via1 $px [expr {$pyd - 0.9}] [expr {$px + 0.4}] [expr {$pyd - 0.6}]
draw m2 0.0 [expr {$pyd - 0.95}] [expr {$px + 0.4}] [expr {$pyd - 0.55}]

# dummys strap, out to the left riser
draw m2 [expr {[sx $px 3] - 0.2}] [expr {$pyd + 1.75}] [expr {[sx $last 29] + 0.2}] [expr {$pyd + 3.25}]
draw m3 6.5 [expr {$pyd + 1.75}] [expr {[sx $last 29] + 0.2}] [expr {$pyd + 3.25}]
via via2 [sx $px 3] [expr {$pyd + 1.9}] [sx $last 29] [expr {$pyd + 3.1}]
# ibias strap, out to the right riser
draw m2 [expr {[sx $px 1] - 0.2}] [expr {$pyd + 3.55}] [expr {[sx $last 31] + 0.2}] [expr {$pyd + 5.05}]
draw m3 [expr {[sx $px 1] - 0.2}] [expr {$pyd + 3.6}] [expr {[sx $last 31] + 0.2}] [expr {$pyd + 6.3}]
via via2 [sx $px 1] [expr {$pyd + 3.75}] [sx $last 31] [expr {$pyd + 4.9}]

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
draw m2 0.0 [expr {$hy - 0.65}] [expr {$hx + 1.15}] [expr {$hy - 0.25}]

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
pin inp m2 0.0 [expr {$pyd + 5.55}] 0.5 [expr {$pyd + 5.95}]
pin inn m2 0.0 [expr {$pyd - 0.95}] 0.5 [expr {$pyd - 0.55}]
pin out m3 [expr {$right - 0.5}] [expr {$cyd + 8.5}] $right [expr {$cyd + 11.5}]
foreach {name tail blocks strap rows columns track width} $segments {
    pin $tail m3 0.0 [expr {$pyd + $track}] 0.5 [expr {$pyd + $track + $width}]
}
pin ibias m3 [expr {$right - 0.5}] [expr {$pyd + 3.6}] $right [expr {$pyd + 6.6}]
pin ndac m2 0.0 [expr {$hy - 0.65}] 0.5 [expr {$hy - 0.25}]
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
