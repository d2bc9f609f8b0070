load la_core -force

source layout/draw.tcl

# SUPPLY AND BIAS STRAPS
# vss is a tap row under the whole core; nbias runs under the tails and is their lower gate strap
draw psd 0.2 0.4 78.3 2.0
draw li 0.2 0.4 78.3 2.0
draw psc 0.4 0.6 78.1 1.8
draw mcon 0.4 0.6 78.1 1.8
draw m1 0.2 0.4 78.3 2.0
draw m2 0.0 0.0 78.5 2.3
via via1 0.4 0.6 78.1 1.8
draw m1 0.0 2.8 74.5 4.34

# TAILS
# xmt1 under stage 1 and xmt2 under stage 2, two rows of 40 fingers each, all in one orientation.
# Gates contact at the bottom. Even strips go to vss, odd strips to the tail.
foreach {name x y} {
    xmt1_a  5.555  4.06
    xmt1_b  5.555 10.56
    xmt2_a 40.555  4.06
    xmt2_b 40.555 10.56
} {
    place $name $x $y sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 40 guard 0 topc 0 botc 1
    set j 0
    foreach sx [strips $x 0.79 41] {
        if {$j % 2 == 0} {
            via via1 [expr {$sx - 0.13}] [expr {$y + 0.74}] [expr {$sx + 0.13}] [expr {$y + 2.59}]
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$y + 3.29}] [expr {$sx + 0.13}] [expr {$y + 5.14}]
        }
        incr j
    }
    draw m2 $x [expr {$y + 3.19}] [expr {$x + 31.89}] [expr {$y + 5.24}]
}

# vss plate over the lower rows and nbias, vss band over the upper rows
draw m2 3.4 0.0 74.7 6.75
draw m2 3.4 11.2 74.7 13.25

# upper-row gate straps, tied down to nbias at both ends
draw m1 4.7 10.3 38.3 10.84
draw m1 39.7 10.3 73.3 10.84
foreach x {4.7 37.8 39.7 72.8} {
    draw m1 $x 2.8 [expr {$x + 0.5}] 10.84
}

# tail spines up to the pair sources
draw m3 20.9 7.25 22.1 34.6
foreach y {7.35 13.85 23.0 32.5} {
    via via2 21.0 $y 22.0 [expr {$y + 1.9}]
}
draw m3 48.9 7.25 50.1 29.85
foreach y {7.35 13.85 27.75} {
    via via2 49.0 $y 50.0 [expr {$y + 1.9}]
}

# GROUND RAIL
# The rail is the bottom side of both pair rings. Three metal3 spines tie it to the tap row and the
# tail plates, and the left and middle ones go on up to the R1 dummies.
draw m1 3.4 16.7 74.7 17.3
foreach x {3.6 38.5 73.5} {
    draw m3 $x 0.5 [expr {$x + 1.0}] 17.4
    via via2 [expr {$x + 0.1}] 0.6 [expr {$x + 0.9}] 6.6
    via via2 [expr {$x + 0.1}] 11.3 [expr {$x + 0.9}] 13.15
    via via1 [expr {$x + 0.1}] 16.8 [expr {$x + 0.9}] 17.2
    via via2 [expr {$x + 0.1}] 16.8 [expr {$x + 0.9}] 17.2
}
draw m3 3.6 17.0 4.6 44.0
draw m3 38.5 17.0 39.5 44.0

# STAGE 1 PAIR
# Two-row common centroid, ABBA over BAAB (A xm1p, B xm1n), seven fingers a group and a dummy finger at
# each row end. Groups meet across an A-B boundary with their sources. Each row carries three straps:
# drain of A on top, the tail, drain of B below.
ring 9.28 17.0 33.72 40.5
foreach {name x y contacts} {
    xm1d_1 10.28 29.37 {topc 1 botc 0}
    xm1d_2 31.84 29.37 {topc 1 botc 0}
    xm1d_3 10.28 19.56 {topc 0 botc 1}
    xm1d_4 31.84 19.56 {topc 0 botc 1}
} {
    place $name $x $y sky130_fd_pr__nfet_01v8 w 8 l 0.3 nf 1 guard 0 {*}$contacts
}
draw m1 9.08 29.5 11.16 37.89
draw m1 9.08 19.61 11.16 28.0
draw m1 31.84 29.5 33.92 37.89
draw m1 31.84 19.61 33.92 28.0

array set strap {
    1,p {35.8 37.1}  1,s {32.4 34.6}  1,n {29.9 31.2}
    2,p {26.3 27.6}  2,s {22.9 25.1}  2,n {20.4 21.7}
}
# gate tracks: above row 1 and below row 2, inp and inn swap between near and far
array set track {
    1,p {39.3 39.9}  1,n {38.4 39.0}
    2,p {18.5 19.1}  2,n {17.6 18.2}
}
array set row_y {1 29.37  2 19.56}
array set gate_strap {1 {37.66 38.1}  2 {19.4 19.84}}
array set gate_side {1 {topc 1 botc 0}  2 {topc 0 botc 1}}

# Drain metal covers only the 20 % of the finger under its own strap, which keeps it clear of the
# source strips and of the other side's strap.
foreach {name x row side drain} {
    xm1p_1 11.76 1 p 0
    xm1n_1 16.78 1 n 1
    xm1n_2 21.80 1 n 0
    xm1p_2 26.82 1 p 1
    xm1n_3 11.76 2 n 0
    xm1p_3 16.78 2 p 1
    xm1p_4 21.80 2 p 0
    xm1n_4 26.82 2 n 1
} {
    set reach [dict get {p -20 n +20} $side]
    set metal [lindex {viadrn viasrc} $drain]
    lassign $strap($row,$side) drain_y1 drain_y2
    lassign $strap($row,s) source_y1 source_y2
    place $name $x $row_y($row) sky130_fd_pr__nfet_01v8 w 8 l 0.3 nf 7 guard 0 {*}$gate_side($row) $metal $reach

    set j 0
    foreach sx [strips $x 0.59 8] {
        if {$j % 2 == $drain} {
            via via1 [expr {$sx - 0.13}] [expr {$drain_y1 + 0.1}] [expr {$sx + 0.13}] [expr {$drain_y2 - 0.1}]
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$source_y1 + 0.1}] [expr {$sx + 0.13}] [expr {$source_y2 - 0.1}]
        }
        incr j
    }

    lassign $gate_strap($row) gate_y1 gate_y2
    lassign $track($row,$side) track_y1 track_y2
    set gx [expr {$x + 2.21}]
    draw m1 [expr {$x + 0.29}] $gate_y1 [expr {$x + 4.13}] $gate_y2
    if {$row == 1} {
        draw m1 [expr {$gx - 0.3}] $gate_y2 [expr {$gx + 0.3}] $track_y2
    } else {
        draw m1 [expr {$gx - 0.3}] $track_y1 [expr {$gx + 0.3}] $gate_y1
    }
    via via1 [expr {$gx - 0.2}] [expr {$track_y1 + 0.1}] [expr {$gx + 0.2}] [expr {$track_y2 - 0.1}]
}

draw m2 11.6 32.4 31.4 34.6
draw m2 11.6 22.9 31.4 25.1
draw m2 11.6 35.8 37.6 37.1
draw m2 11.6 26.3 37.6 27.6
draw m2 11.6 29.9 35.2 31.2
draw m2 11.6 20.4 35.2 21.7
draw m2 0.0 39.3 29.5 39.9
draw m2 0.0 38.4 29.5 39.0
draw m2 0.3 18.5 29.5 19.1
draw m2 0.3 17.6 29.5 18.2

# inputs join the two rows at the left edge
draw m3 0.3 18.4 1.1 40.0
via via2 0.4 39.4 1.0 39.8
via via2 0.4 18.6 1.0 19.0
draw m3 1.7 17.5 2.5 39.1
via via2 1.8 38.5 2.4 38.9
via via2 1.8 17.7 2.4 18.1

# STAGE 1 DRAINS
# s1p and s1n rise past the ring, 1.6 um apart, to R1 and to the stage 2 gate tracks. s1p takes the
# nearer riser because its R1 feed is the longer one.
draw m3 34.4 20.3 35.2 41.7
foreach {y1 y2} {20.5 21.6  30.0 31.1  33.75 34.15  41.1 41.5} {
    via via2 34.45 $y1 35.15 $y2
}
draw m3 36.8 26.2 37.6 43.9
foreach {y1 y2} {26.4 27.5  35.4 37.0  43.1 43.7} {
    via via2 36.85 $y1 37.55 $y2
}

# R1
# Interdigitated P N N P between dummies (P xr1pa and xr1pb, N xr1na and xr1nb). s1n joins the N ends
# on their pads; s1p and pk1p run just outside the row so the two sides never run side by side.
foreach {name x} {
    xr1d_1  3.11
    xr1pa   9.32
    xr1na  15.53
    xr1nb  21.74
    xr1pb  27.95
    xr1d_2 34.16
} {
    place $name $x 42.0 sky130_fd_pr__res_high_po_5p73 w 5.73 l 7.5 guard 0
}
draw m1 3.13 42.06 8.82 53.6
draw m1 34.18 42.06 39.87 53.6
foreach x {3.6 38.5} {
    via via1 [expr {$x + 0.1}] 42.3 [expr {$x + 0.9}] 43.9
    via via2 [expr {$x + 0.1}] 42.3 [expr {$x + 0.9}] 43.9
}
foreach x {9.32 27.95} {
    draw m1 [expr {$x + 0.3}] 41.0 [expr {$x + 5.43}] 42.1
    via via1 [expr {$x + 0.3}] 41.1 [expr {$x + 5.43}] 41.5
    draw m1 [expr {$x + 0.3}] 53.5 [expr {$x + 5.43}] 54.6
    via via1 [expr {$x + 0.3}] 54.1 [expr {$x + 5.43}] 54.5
}
foreach x {15.53 21.74} {
    via via1 [expr {$x + 0.3}] 43.1 [expr {$x + 5.43}] 43.7
    via via1 [expr {$x + 0.3}] 52.5 [expr {$x + 5.43}] 53.1
}
draw m2 9.32 41.0 35.2 41.6
draw m2 15.53 43.0 37.6 43.8
draw m2 9.32 54.0 33.68 54.6
draw m2 15.53 52.4 27.47 53.2
draw m3 14.0 54.0 15.0 55.0
via via2 14.05 54.1 14.95 54.5
draw m3 21.0 52.4 22.0 55.0
via via2 21.05 52.5 21.95 53.1

# STAGE 2 PAIR
# Interdigitated ABBAABBA (A xm2p, B xm2n), two fingers a group with the drain between them, and dummy
# groups at the ends. Straps as in stage 1: drain of A (outn) on top, the tail, drain of B (outp) below.
# The kit alternates the gate contacts of short fingers, so a poly bridge ties each first finger to
# its neighbour's top contact and all gates are reached from the top. The unused bottom pads are
# grown to the least metal1 area.
ring 40.0 17.0 59.0 36.6
place xm2d_1 41.0 24.31 sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 2 guard 0
place xm2d_2 56.75 24.31 sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 2 guard 0
draw m1 39.8 24.36 42.25 33.14
draw m1 56.75 24.36 59.2 33.14

array set strap2 {p {31.05 32.35}  s {27.65 29.85}  n {25.15 26.45}}
array set top_track {p {33.65 34.25}  n {35.3 35.9}}
foreach {name x side} {
    xm2p_1 42.75 p
    xm2n_1 44.50 n
    xm2n_2 46.25 n
    xm2p_2 48.00 p
    xm2p_3 49.75 p
    xm2n_3 51.50 n
    xm2n_4 53.25 n
    xm2p_4 55.00 p
} {
    place $name $x 24.31 sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 2 guard 0 viasrc [dict get {p -20 n +20} $side]

    lassign [strips $x 0.48 3] source_1 drain source_2
    lassign $strap2($side) y1 y2
    via via1 [expr {$drain - 0.13}] [expr {$y1 + 0.1}] [expr {$drain + 0.13}] [expr {$y2 - 0.1}]
    lassign $strap2(s) y1 y2
    foreach sx [list $source_1 $source_2] {
        via via1 [expr {$sx - 0.13}] [expr {$y1 + 0.1}] [expr {$sx + 0.13}] [expr {$y2 - 0.1}]
    }

    draw poly [expr {$x + 0.31}] 32.825 [expr {$x + 0.94}] 33.19
    draw m1 [expr {$x + 0.24}] 24.06 [expr {$x + 0.53}] 24.59
    lassign $top_track($side) y1 y2
    draw m1 [expr {$x + 0.72}] 33.14 [expr {$x + 1.01}] $y2
    via via1 [expr {$x + 0.72}] [expr {$y1 + 0.1}] [expr {$x + 1.01}] [expr {$y2 - 0.1}]
}
draw m2 42.7 27.65 56.3 29.85
draw m2 42.7 31.05 58.3 32.35
draw m2 42.7 25.15 58.3 26.45
draw m2 34.4 33.65 56.1 34.25
draw m2 36.8 35.3 56.1 35.9

# outputs leave on narrow lines to the right edge and rise to R2, 1.2 um apart, outp on the nearer
# riser because its R2 feed is the longer one
draw m2 58.0 31.0 78.5 31.8
draw m2 58.0 25.8 78.5 26.6
draw m3 59.6 25.7 60.4 41.7
via via2 59.65 25.9 60.35 26.5
via via2 59.65 41.1 60.35 41.5
draw m3 61.6 30.9 62.4 43.9
via via2 61.65 31.1 62.35 31.7
via via2 61.65 43.1 62.35 43.7

# R2
# P N between dummies (P xr2p, N xr2n); outp runs just under the row, pk2 leaves from the pads
foreach {name x} {
    xr2d_1 40.37
    xr2p   46.58
    xr2n   52.79
    xr2d_2 59.00
} {
    place $name $x 42.0 sky130_fd_pr__res_high_po_5p73 w 5.73 l 0.92 guard 0
}
draw m1 40.39 42.06 46.08 47.02
draw m1 59.02 42.06 64.71 47.02
draw m1 41.0 36.4 43.0 42.06
draw m1 58.8 36.4 59.5 42.06
draw m1 46.88 41.0 52.01 42.1
via via1 46.88 41.1 52.01 41.5
via via1 53.09 43.1 58.22 43.7
draw m2 46.58 41.0 60.4 41.6
draw m2 52.79 43.0 62.4 43.8
foreach x {48.95 55.155} {
    via via1 [expr {$x + 0.05}] 45.4 [expr {$x + 0.95}] 46.6
    via via2 [expr {$x + 0.05}] 45.4 [expr {$x + 0.95}] 46.6
    draw m3 $x 45.2 [expr {$x + 1.0}] 55.0
}

# RCM
# Two segments in parallel, the vdd strap below them, cm2 above
foreach {name x} {xrcma 65.21  xrcmb 71.42} {
    place $name $x 42.0 sky130_fd_pr__res_high_po_5p73 w 5.73 l 0.58 guard 0
}
draw m1 65.0 38.6 78.5 41.6
draw m2 65.0 38.6 78.5 41.6
via via1 65.2 38.8 78.3 41.4
draw m1 65.23 41.6 77.13 44.105
draw m1 65.23 44.635 77.13 46.68
via via1 70.73 45.0 71.63 46.3
via via2 70.73 45.0 71.63 46.3
draw m3 70.68 44.9 71.68 55.0

# PORTS
pin inp m2 0.0 39.3 0.5 39.9
pin inn m2 0.0 38.4 0.5 39.0
pin outp m2 78.0 25.8 78.5 26.6
pin outn m2 78.0 31.0 78.5 31.8
pin pk1p m3 14.0 54.5 15.0 55.0
pin pk1n m3 21.0 54.5 22.0 55.0
pin pk2p m3 48.95 54.5 49.95 55.0
pin pk2n m3 55.155 54.5 56.155 55.0
pin cm2 m3 70.68 54.5 71.68 55.0
pin nbias m1 0.0 2.8 0.5 4.34
pin vdd m2 78.0 38.6 78.5 41.6
pin vss m2 0.0 0.0 0.5 2.3

select top cell
file mkdir build/layout
cd build/layout
gds write la_core
save la_core
quit -noprompt
