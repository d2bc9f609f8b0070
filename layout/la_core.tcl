load la_core -force

proc place {name x y device args} {
    select top cell
    edit
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
}

proc draw {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

# tap ring on the box edges, with metal1 over it
proc ring {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::subconn_guard_draw
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        draw mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        draw m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        draw mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        draw m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# S/D strip centres of a group placed at x: first strip, pitch, count
proc strips {x first pitch count} {
    set list {}
    for {set j 0} {$j < $count} {incr j} {
        lappend list [expr {$x + $first + $pitch*$j}]
    }
    return $list
}

# SUPPLY AND BIAS STRAPS
# vss is a tap row under the whole core; nbias runs under the tails and is their lower gate strap
draw psd 0.2 0.4 82.3 2.0
draw li 0.2 0.4 82.3 2.0
draw psc 0.4 0.6 82.1 1.8
draw mcon 0.4 0.6 82.1 1.8
draw m1 0.2 0.4 82.3 2.0
draw m2 0.0 0.0 82.5 2.3
via via1 0.4 0.6 82.1 1.8
draw m1 0.0 2.8 74.5 4.34

# TAILS
# xmt1 under stage 1, xmt2 under stage 2, each two rows of 40 fingers, all in one orientation.
# Gates contact at the bottom; even strips to vss, odd strips to the tail.
foreach {name x y} {
    xmt1_a  5.555  4.06
    xmt1_b  5.555 10.56
    xmt2_a 40.555  4.06
    xmt2_b 40.555 10.56
} {
    place $name $x $y sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 40 guard 0 topc 0 botc 1
}
select top cell
edit

foreach {x y} {5.555 4.06  5.555 10.56  40.555 4.06  40.555 10.56} {
    set j 0
    foreach sx [strips $x 0.145 0.79 41] {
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
draw m3 55.9 7.25 57.1 29.85
foreach {x y} {20.9 7.35  20.9 13.85  20.9 23.0  20.9 32.5  55.9 7.35  55.9 13.85  55.9 27.75} {
    via via2 [expr {$x + 0.1}] $y [expr {$x + 1.1}] [expr {$y + 1.9}]
}

# GROUND RAIL AND SPINES
# The rail is the bottom side of both pair rings; three metal3 spines join it to the tap row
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
# Two-row common centroid, ABBA over BAAB (A xm1p, B xm1n), seven fingers a group, a dummy finger at each
# row end. Groups that meet across an A-B boundary face each other with sources.
ring 9.28 17.0 33.72 40.5
foreach {name x y} {
    xm1d_1 10.28 29.37
    xm1d_2 31.84 29.37
} {
    place $name $x $y sky130_fd_pr__nfet_01v8 w 8 l 0.3 nf 1 guard 0 topc 1 botc 0
}
foreach {name x y} {
    xm1d_3 10.28 19.56
    xm1d_4 31.84 19.56
} {
    place $name $x $y sky130_fd_pr__nfet_01v8 w 8 l 0.3 nf 1 guard 0 topc 0 botc 1
}
foreach {name x row} {
    xm1p_1 11.76 1
    xm1n_1 16.78 1
    xm1n_2 21.80 1
    xm1p_2 26.82 1
    xm1n_3 11.76 2
    xm1p_3 16.78 2
    xm1p_4 21.80 2
    xm1n_4 26.82 2
} {
    if {$row == 1} {
        place $name $x 29.37 sky130_fd_pr__nfet_01v8 w 8 l 0.3 nf 7 guard 0 topc 1 botc 0
    } else {
        place $name $x 19.56 sky130_fd_pr__nfet_01v8 w 8 l 0.3 nf 7 guard 0 topc 0 botc 1
    }
}
select top cell
edit

# dummies shorted to the ring
draw m1 9.08 29.5 11.16 37.89
draw m1 9.08 19.61 11.16 28.0
draw m1 31.84 29.5 33.92 37.89
draw m1 31.84 19.61 33.92 28.0

# straps over each row: drain of A, tail, drain of B
array set strap {
    1,p {35.0 37.2}  1,s {32.4 34.6}  1,n {29.8 32.0}
    2,p {25.5 27.7}  2,s {22.9 25.1}  2,n {20.3 22.5}
}
# gate tracks: row 1 above, row 2 below, inp and inn swap between near and far
array set track {
    1,p {39.3 39.9}  1,n {38.4 39.0}
    2,p {18.5 19.1}  2,n {17.6 18.2}
}
array set gate_strap {1 {37.66 38.1}  2 {19.4 19.84}}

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
    lassign $strap($row,$side) drain_y1 drain_y2
    lassign $strap($row,s) source_y1 source_y2
    set j 0
    foreach sx [strips $x 0.145 0.59 8] {
        if {$j % 2 == $drain} {
            via via1 [expr {$sx - 0.13}] [expr {$drain_y1 + 0.1}] [expr {$sx + 0.13}] [expr {$drain_y2 - 0.1}]
        } else {
            via via1 [expr {$sx - 0.13}] [expr {$source_y1 + 0.1}] [expr {$sx + 0.13}] [expr {$source_y2 - 0.1}]
        }
        incr j
    }
    lassign $gate_strap($row) gate_y1 gate_y2
    draw m1 [expr {$x + 0.29}] $gate_y1 [expr {$x + 4.13}] $gate_y2
    lassign $track($row,$side) track_y1 track_y2
    set gx [expr {$x + 2.21}]
    if {$row == 1} {
        draw m1 [expr {$gx - 0.3}] $gate_y2 [expr {$gx + 0.3}] $track_y2
    } else {
        draw m1 [expr {$gx - 0.3}] $track_y1 [expr {$gx + 0.3}] $gate_y1
    }
    via via1 [expr {$gx - 0.2}] [expr {$track_y1 + 0.1}] [expr {$gx + 0.2}] [expr {$track_y2 - 0.1}]
}

foreach row {1 2} {
    draw m2 11.6 [lindex $strap($row,s) 0] 31.4 [lindex $strap($row,s) 1]
    draw m2 11.6 [lindex $strap($row,p) 0] 35.2 [lindex $strap($row,p) 1]
    draw m2 11.6 [lindex $strap($row,n) 0] 36.6 [lindex $strap($row,n) 1]
}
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
# s1n and s1p rise side by side past the ring to R1 and feed stage 2 to the right
draw m3 34.4 23.2 35.2 44.0
draw m3 35.8 20.25 36.6 43.05
foreach {x y1 y2} {
    34.4 25.6 27.6  34.4 35.1 37.1  34.4 23.35 23.75  34.4 43.3 43.9
    35.8 20.4 22.4  35.8 29.9 31.9  35.8 33.75 34.15  35.8 42.3 42.9
} {
    via via2 [expr {$x + 0.05}] $y1 [expr {$x + 0.75}] $y2
}

# R1
# Interdigitated P N N P between dummies (P xr1pa, xr1pb; N xr1na, xr1nb); s1 at the bottom, pk1 at the top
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
select top cell
edit
draw m1 3.13 42.06 8.82 53.6
draw m1 34.18 42.06 39.87 53.6
foreach x {3.6 38.5} {
    via via1 [expr {$x + 0.1}] 42.3 [expr {$x + 0.9}] 43.9
    via via2 [expr {$x + 0.1}] 42.3 [expr {$x + 0.9}] 43.9
}
draw m2 9.32 42.2 36.6 43.0
draw m2 9.32 43.2 35.2 44.0
draw m2 9.32 51.7 33.68 52.5
draw m2 9.32 52.7 33.68 53.5
foreach {x bottom top} {9.32 42.3 51.8  15.53 43.3 52.8  21.74 43.3 52.8  27.95 42.3 51.8} {
    via via1 [expr {$x + 0.3}] $bottom [expr {$x + 5.43}] [expr {$bottom + 0.6}]
    via via1 [expr {$x + 0.3}] $top [expr {$x + 5.43}] [expr {$top + 0.6}]
}
draw m3 14.0 51.7 15.0 55.0
via via2 14.05 51.8 14.95 52.4
draw m3 28.0 52.7 29.0 55.0
via via2 28.05 52.8 28.95 53.4

# STAGE 2 PAIR
# Interdigitated ABBAABBA (A xm2p, B xm2n), two fingers a group with the drain in the middle, dummy groups at the
# ends. Short gates contact top and bottom in turn, so each group reaches a track on either side.
ring 47.0 17.0 66.0 35.75
foreach {name x} {
    xm2d_1 48.00
    xm2p_1 49.75
    xm2n_1 51.50
    xm2n_2 53.25
    xm2p_2 55.00
    xm2p_3 56.75
    xm2n_3 58.50
    xm2n_4 60.25
    xm2p_4 62.00
    xm2d_2 63.75
} {
    place $name $x 24.31 sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 2 guard 0
}
select top cell
edit
draw m1 46.8 24.36 49.25 33.14
draw m1 63.75 24.36 66.2 33.14

# straps: drain of A (outn), tail, drain of B (outp); A gates on s1p, B gates on s1n
array set strap2 {p {30.25 32.45}  s {27.65 29.85}  n {25.05 27.25}}
array set top_track {p {33.65 34.25}  n {34.55 35.15}}
array set bottom_track {p {22.35 22.95}  n {23.25 23.85}}
foreach {x side} {49.75 p  51.50 n  53.25 n  55.00 p  56.75 p  58.50 n  60.25 n  62.00 p} {
    lassign [strips $x 0.145 0.48 3] source_1 drain source_2
    lassign $strap2($side) y1 y2
    via via1 [expr {$drain - 0.13}] [expr {$y1 + 0.1}] [expr {$drain + 0.13}] [expr {$y2 - 0.1}]
    lassign $strap2(s) y1 y2
    foreach sx [list $source_1 $source_2] {
        via via1 [expr {$sx - 0.13}] [expr {$y1 + 0.1}] [expr {$sx + 0.13}] [expr {$y2 - 0.1}]
    }
    lassign $top_track($side) y1 y2
    draw m1 [expr {$x + 0.72}] 33.14 [expr {$x + 1.01}] $y2
    via via1 [expr {$x + 0.72}] [expr {$y1 + 0.1}] [expr {$x + 1.01}] [expr {$y2 - 0.1}]
    lassign $bottom_track($side) y1 y2
    draw m1 [expr {$x + 0.24}] $y1 [expr {$x + 0.53}] 24.36
    via via1 [expr {$x + 0.24}] [expr {$y1 + 0.1}] [expr {$x + 0.53}] [expr {$y2 - 0.1}]
}
draw m2 49.7 27.65 63.3 29.85
draw m2 49.7 30.25 82.5 32.45
draw m2 49.7 25.05 82.5 27.25
draw m2 35.8 33.65 63.1 34.25
draw m2 35.8 22.35 63.1 22.95
draw m2 34.4 34.55 63.1 35.15
draw m2 34.4 23.25 63.1 23.85

# outputs rise to R2 beside the ring
draw m3 66.6 30.2 67.4 44.0
draw m3 67.8 25.0 68.6 43.05
via via2 66.65 30.35 67.35 32.35
via via2 66.65 43.3 67.35 43.9
via via2 67.85 25.15 68.55 27.15
via via2 67.85 42.3 68.55 42.9

# R2
# P N between dummies (P xr2p, N xr2n); out at the bottom, pk2 at the top
foreach {name x} {
    xr2d_1 44.32
    xr2p   50.53
    xr2n   56.74
    xr2d_2 62.95
} {
    place $name $x 42.0 sky130_fd_pr__res_high_po_5p73 w 5.73 l 0.92 guard 0
}
select top cell
edit
draw m1 44.34 42.06 50.03 47.02
draw m1 62.97 42.06 68.66 47.02
draw m1 47.2 35.55 49.8 42.06
draw m1 63.2 35.55 65.8 42.06
draw m2 50.53 42.2 68.6 43.0
draw m2 50.53 43.2 67.4 44.0
draw m2 50.53 45.1 62.47 45.9
draw m2 50.53 46.1 62.47 46.9
via via1 50.83 42.3 55.96 42.9
via via1 57.04 43.3 62.17 43.9
via via1 50.83 45.2 55.96 45.8
via via1 57.04 46.2 62.17 46.8
draw m3 52.5 45.1 53.5 55.0
via via2 52.55 45.2 53.45 45.8
draw m3 59.5 46.1 60.5 55.0
via via2 59.55 46.2 60.45 46.8

# RCM
# Two segments in parallel, vdd strap below them, cm2 above
foreach {name x} {xrcma 69.16  xrcmb 75.37} {
    place $name $x 42.0 sky130_fd_pr__res_high_po_5p73 w 5.73 l 0.58 guard 0
}
select top cell
edit
draw m1 69.0 38.6 82.5 41.6
draw m2 69.0 38.6 82.5 41.6
via via1 69.2 38.8 82.3 41.4
draw m1 69.18 41.6 81.08 44.105
draw m1 69.18 44.635 81.08 46.68
via via1 74.73 45.0 75.53 46.3
draw m3 74.63 44.9 75.63 55.0
via via2 74.73 45.0 75.53 46.3

# PORTS
pin inp m2 0.0 39.3 0.5 39.9
pin inn m2 0.0 38.4 0.5 39.0
pin outp m2 82.0 25.05 82.5 27.25
pin outn m2 82.0 30.25 82.5 32.45
pin pk1p m3 14.0 54.5 15.0 55.0
pin pk1n m3 28.0 54.5 29.0 55.0
pin pk2p m3 52.5 54.5 53.5 55.0
pin pk2n m3 59.5 54.5 60.5 55.0
pin cm2 m3 74.63 54.5 75.63 55.0
pin nbias m1 0.0 2.8 0.5 4.34
pin vdd m2 82.0 38.6 82.5 41.6
pin vss m2 0.0 0.0 0.5 2.3

select top cell
file mkdir build/layout
cd build/layout
gds write la_core
save la_core
quit -noprompt
