load output_stage -force

source layout/draw.tcl

# a label on an inner net, for the benches that probe it (xout.dummys)
proc netlabel {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# PLAN
# Bottom up: the MIM on ibias, the steering pair over it, both cascodes in one ring over the pair,
# the dummy load over the dummy cascode, and the hold mirror at the left of the cascodes. OUT and
# ibias leave at the right edge, the gates, tail and ndac at the left, vdda and vcasc at the top.
set right 47.0
set top 72.0

# STEERING PAIR
# One row of 48 fingers of 5 x 0.15 um on one diffusion, 24 units of two fingers around their drain,
# ABBA ABBA ... (A xpairp, drain ibias; B xpairn, drain dummys), so each unit shares its source
# strips with its neighbours and every source strip is the tail. The kit puts the gate contact of
# even fingers at the bottom and of odd ones at the top, so a poly bridge past the drain strip's end
# joins each unit's two fingers: at the top for A (inp track above the row), at the bottom for B (inn
# track below). The unused contact of each unit is grown to the least metal1 area. A dummy finger
# on its own diffusion at each end has its gate and both strips on the ring (vss); a dummy shorted
# on the tail instead would carry the tail's whole diffusion once more in the extracted netlist.
# Straps across the row, metal2 under metal3: ibias on top (metal3 2.7 um), dummys in the middle
# (1.5 um), the tail below (2.75 um), each side carrying 8 mA at most: 4 via1 cuts on each drain
# strip (0.67 mA a strip at 8 mA), over 100 via2 cuts a strap.
set px 10.0
set py 27.7
set pyd [expr {$py + 0.44}]
place xpair $px $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 48 guard 0
place xpaird_1 [expr {$px - 1.03}] $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
place xpaird_2 [expr {$px + 23.63}] $py sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0
ring 7.8 26.1 35.7 35.0
draw m1 7.8 [expr {$pyd - 0.39}] [expr {$px - 0.33}] [expr {$pyd + 5.39}]
draw m1 [expr {$px + 23.66}] [expr {$pyd - 0.39}] 35.7 [expr {$pyd + 5.39}]

proc sx {j} { global px; expr {$px + 0.145 + 0.48*$j} }
proc fc {k} { global px; expr {$px + 0.385 + 0.48*$k} }

for {set u 0} {$u < 24} {incr u} {
    set f1 [expr {2*$u}]
    set f2 [expr {2*$u + 1}]
    set d [sx $f2]
    if {$u % 4 == 0 || $u % 4 == 3} {
        via via1 [expr {$d - 0.13}] [expr {$pyd + 3.6}] [expr {$d + 0.13}] [expr {$pyd + 4.9}]
        draw poly [expr {[fc $f1] - 0.075}] [expr {$pyd + 5.11}] [fc $f2] [expr {$pyd + 5.44}]
        draw m1 [expr {[fc $f2] - 0.145}] [expr {$pyd + 5.16}] [expr {[fc $f2] + 0.145}] [expr {$pyd + 5.9}]
        draw m1 [expr {[fc $f1] - 0.2}] [expr {$pyd - 0.39}] [expr {[fc $f1] + 0.2}] [expr {$pyd - 0.16}]
    } else {
        via via1 [expr {$d - 0.13}] [expr {$pyd + 1.85}] [expr {$d + 0.13}] [expr {$pyd + 3.15}]
        draw poly [fc $f1] [expr {$pyd - 0.44}] [expr {[fc $f2] + 0.075}] [expr {$pyd - 0.11}]
        draw m1 [expr {[fc $f1] - 0.145}] [expr {$pyd - 0.9}] [expr {[fc $f1] + 0.145}] [expr {$pyd - 0.16}]
        draw m1 [expr {[fc $f2] - 0.2}] [expr {$pyd + 5.16}] [expr {[fc $f2] + 0.2}] [expr {$pyd + 5.39}]
    }
}
# sources: the even strips
for {set j 0} {$j <= 48} {incr j 2} {
    via via1 [expr {[sx $j] - 0.13}] [expr {$pyd + 0.1}] [expr {[sx $j] + 0.13}] [expr {$pyd + 1.4}]
}

# gate tracks, to the left edge on metal2
draw m1 [expr {$px - 0.05}] [expr {$pyd + 5.6}] [expr {[fc 47] + 0.145}] [expr {$pyd + 5.9}]
via via1 $px [expr {$pyd + 5.6}] [expr {$px + 0.4}] [expr {$pyd + 5.9}]
draw m2 0.0 [expr {$pyd + 5.55}] [expr {$px + 0.4}] [expr {$pyd + 5.95}]
draw m1 [expr {$px - 0.05}] [expr {$pyd - 0.9}] [expr {[fc 44] + 0.145}] [expr {$pyd - 0.6}]
via via1 $px [expr {$pyd - 0.9}] [expr {$px + 0.4}] [expr {$pyd - 0.6}]
draw m2 0.0 [expr {$pyd - 0.95}] [expr {$px + 0.4}] [expr {$pyd - 0.55}]

# tail strap, out to the left edge
draw m2 [expr {$px - 0.1}] [expr {$pyd - 0.35}] [expr {$px + 23.43}] [expr {$pyd + 1.5}]
draw m3 0.0 [expr {$pyd - 1.3}] [expr {$px + 23.43}] [expr {$pyd + 1.45}]
via via2 [expr {$px + 0.2}] [expr {$pyd - 0.2}] [expr {$px + 23.1}] [expr {$pyd + 1.2}]
# dummys strap, out to the left riser
draw m2 [expr {[sx 3] - 0.2}] [expr {$pyd + 1.75}] [expr {[sx 45] + 0.2}] [expr {$pyd + 3.25}]
draw m3 6.5 [expr {$pyd + 1.75}] [expr {[sx 45] + 0.2}] [expr {$pyd + 3.25}]
via via2 [sx 3] [expr {$pyd + 1.9}] [sx 45] [expr {$pyd + 3.1}]
# ibias strap, out to the right riser
draw m2 [expr {[sx 1] - 0.2}] [expr {$pyd + 3.55}] [expr {[sx 47] + 0.2}] [expr {$pyd + 5.05}]
draw m3 [expr {[sx 1] - 0.2}] [expr {$pyd + 3.6}] 39.2 [expr {$pyd + 6.3}]
via via2 [sx 1] [expr {$pyd + 3.75}] [sx 47] [expr {$pyd + 4.9}]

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
#     pair's ibias strap 5.9 um = 0.09 ohm (8 mA of modulation at most, 0.74 mV), to the ibias port
#     run 13.5 um = 0.21 ohm and the run to the edge 7.8 um = 0.12 ohm (9 mA of bias at most,
#     3.0 mV).
set cy 37.76
set cyd [expr {$cy + 0.44}]
set cxd 10.0
set cxo 29.51
place xcascdummy $cxd $cy sky130_fd_pr__nfet_g5v0d10v5 w 20 l 0.5 nf 18 guard 0
place xcascout $cxo $cy sky130_fd_pr__nfet_g5v0d10v5 w 20 l 0.5 nf 18 guard 0
ring 7.8 36.0 46.22 60.4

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
# 0.22 ohm); the ibias riser (metal3 3 um, 20 mA) comes up from the pair's strap and the ibias port
# onto the lower one
draw m3 25.5 [expr {$cyd - 1.5}] [expr {$cxo + 14.7}] [expr {$cyd + 3.0}]
draw m3 25.5 [expr {$cyd + 17.0}] [expr {$cxo + 14.7}] [expr {$cyd + 21.5}]
draw m3 25.5 [expr {$cyd - 1.5}] 28.5 [expr {$cyd + 21.5}]
draw m3 36.2 24.0 39.2 [expr {$cyd + 3.0}]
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
draw m2 [expr {$hx + 1.305}] 37.0 [expr {$hx + 1.565}] [expr {$hy + 1.0}]
draw m2 [expr {$hx + 1.305}] 37.0 9.35 37.8
via via2 6.7 37.05 9.3 37.75
draw m1 [expr {$hx + 0.31}] [expr {$hy - 0.65}] [expr {$hx + 1.27}] [expr {$hy + 0.28}]
via via1 [expr {$hx + 0.5}] [expr {$hy - 0.6}] [expr {$hx + 1.1}] [expr {$hy - 0.3}]
draw m2 0.0 [expr {$hy - 0.65}] [expr {$hx + 1.15}] [expr {$hy - 0.25}]

# DUMMY LOAD
# Two standard 5.73 um res_high_po segments of 3.15 um in parallel over the dummy cascode. Their lower
# heads (dummy) take a via stack up to metal4, which comes down onto the dummy cascode's drain strap;
# their upper heads (vdda) go to the top edge on metal2.
set rx1 11.5
set rx2 [expr {$rx1 + 6.21}]
set ry 62.6
place xrdummya $rx1 $ry sky130_fd_pr__res_high_po_5p73 w 5.73 l 3.15 guard 0
place xrdummyb $rx2 $ry sky130_fd_pr__res_high_po_5p73 w 5.73 l 3.15 guard 0
ring 10.3 61.4 24.64 71.12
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

# CASCODE SOURCE FILTER
# cap_mim_m3_1 30 x 20.5 um under the pair: the top plate (metal4) is ibias and reaches the ibias riser
# on metal4 2.5 um over the bottom plate's metal4 tab; the bottom plate (metal3) is vss through a tab
# onto the ring.
set mx 10.0
set my 1.5
place xcibias $mx $my sky130_fd_pr__cap_mim_m3_1 w 30 l 20.5
ring 8.8 0.3 43.06 25.1
draw m3 8.5 [expr {$my + 2.0}] 10.0 [expr {$my + 20.0}]
via via1 8.67 [expr {$my + 2.2}] 8.93 [expr {$my + 19.8}]
via via2 8.66 [expr {$my + 2.2}] 8.94 [expr {$my + 19.8}]
draw m4 29.3 21.0 31.8 26.8
draw m4 29.3 24.2 39.2 26.8
via via3 36.3 24.3 39.1 26.7
# ibias port run: metal3 3 um, 7.8 um = 0.12 ohm, 1.1 mV at 9 mA of bias
draw m3 39.2 24.0 $right 27.0

# SUBSTRATE RINGS, joined on metal1
draw m1 20.0 25.1 21.0 26.1
draw m1 20.0 35.0 21.0 36.0
draw m1 15.0 60.4 16.0 61.4
draw m1 5.2 50.0 7.8 51.0
draw m1 20.0 0.0 24.0 0.5

# PORTS
pin inp m2 0.0 [expr {$pyd + 5.55}] 0.5 [expr {$pyd + 5.95}]
pin inn m2 0.0 [expr {$pyd - 0.95}] 0.5 [expr {$pyd - 0.55}]
pin out m3 [expr {$right - 0.5}] [expr {$cyd + 8.5}] $right [expr {$cyd + 11.5}]
pin tail m3 0.0 [expr {$pyd - 1.3}] 0.5 [expr {$pyd + 1.45}]
pin ibias m3 [expr {$right - 0.5}] 24.0 $right 27.0
pin ndac m2 0.0 [expr {$hy - 0.65}] 0.5 [expr {$hy - 0.25}]
pin vcasc m2 26.8 [expr {$top - 0.5}] 27.2 $top
pin vdda m2 [expr {$rx1 + 0.1}] [expr {$top - 0.5}] [expr {$rx2 + 5.63}] $top
pin vss m1 20.0 0.0 24.0 0.5
netlabel dummys m3 6.5 40.0 9.5 41.0
netlabel dummy m3 [expr {$cxd + 1.0}] [expr {$cyd + 9.5}] [expr {$cxd + 2.0}] [expr {$cyd + 10.5}]

select top cell
file mkdir build/layout
cd build/layout
gds write output_stage
save output_stage
quit -noprompt
