proc place {name x y device args} {
    select top cell
    edit
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    select top cell
    edit
}

proc draw {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

# tap ring centred on the box edges, with metal1 over it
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

# centres of the source and drain strips of a device placed at x
proc strips {x pitch count} {
    set list {}
    for {set j 0} {$j < $count} {incr j} {
        lappend list [expr {$x + 0.145 + $pitch*$j}]
    }
    return $list
}
