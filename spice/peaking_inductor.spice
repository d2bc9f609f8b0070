.subckt peaking_inductor a b sub turns=3 width=20 spacing=2 outer=270
* The kit has no inductor, so the spiral is a lumped pi model of a square metal5 spiral kept
* outside the drawn core. Dimensions in um.

* FOOTPRINT
.param inner = {outer - 2*(turns*width + (turns - 1)*spacing)}
.param mean = {(outer + inner)/2}
.param fill = {(outer - inner)/(outer + inner)}
.param length = {4*turns*mean}

* Modified Wheeler formula for a square spiral (Mohan, 1999)
.param lval = {2.34*4*3.14159265e-7*turns*turns*mean*1e-6/(1 + 2.75*fill)}

* Q of 8 at 2 GHz. The metal5 trace (29 mohm/sq) must stay below this at DC, which sets the width.
.param rval = {2*3.14159265*2e9*lval/8}

* Metal5 to substrate, 6.32 aF/um2 of area and 38.85 aF/um of fringe on both edges of the
* trace. Fringe between neighbouring turns is partly shielded, so this is on the high side.
.param csub = {length*(width*6.32e-18 + 2*38.85e-18)}

lspiral a series {lval}
rspiral series b {rval}
cwinding a b {5f + 2f*lval/1n}    $ interwinding and underpass
csuba a sub {csub/2}
csubb b sub {csub/2}
.ends peaking_inductor
