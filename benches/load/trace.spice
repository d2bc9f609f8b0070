* LINE SECTION
* A quarter inch of 50 ohm stripline, 41 ps, as two LC cells with the loss branches at the end.
* Keep the section split: the cells cut off at 15.7 GHz and hold the delay flat to 5 GHz. A
* single cell a quarter inch long cuts off at 7.8 GHz, and the step through the 6 dB trace then
* ripples after the edge.
* The skin branch and the two dielectric branches were fitted together to a line whose R rises
* near sqrt(f) and whose loss tangent is near 0.037.
.subckt trace_section a b gnd
rdc a n1 62.5m
lext1 n1 m 1.015n
cline1 m gnd 0.406p
lext2 m n2 1.015n

* skin effect
rskin n2 b 0.875
lskin n2 b 0.322n       $ 430 MHz

cline2 b gnd 0.406p

* dielectric loss
rdiel1 b d1 16.1k
cdiel1 d1 gnd 0.212p    $ 47 MHz
rdiel2 b d2 421
cdiel2 d2 gnd 81.4f     $ 4.6 GHz
.ends trace_section

.subckt trace_inch a b gnd
x1 a s1 gnd trace_section
x2 s1 s2 gnd trace_section
x3 s2 s3 gnd trace_section
x4 s3 b gnd trace_section
.ends trace_inch

.subckt trace_6inch a b gnd
x1 a s1 gnd trace_inch
x2 s1 s2 gnd trace_inch
x3 s2 s3 gnd trace_inch
x4 s3 s4 gnd trace_inch
x5 s4 s5 gnd trace_inch
x6 s5 b gnd trace_inch
.ends trace_6inch

* TRACES
* Each side starts with half a cell's C and ends with half its L, so the ladder meets 50 ohm
* at its image impedance at both ends. Without them the return loss falls to about 20 dB at
* 2.56 GHz.

* 12 inches, 2.16 ns at 100 MHz and 2.03 ns at 1.28 GHz
.subckt trace_6db inp inn outp outn gnd
cendp inp gnd 0.203p
xp1 inp p1 gnd trace_6inch
xp2 p1 p2 gnd trace_6inch
lendp p2 outp 0.508n

cendn inn gnd 0.203p
xn1 inn n1 gnd trace_6inch
xn2 n1 n2 gnd trace_6inch
lendn n2 outn 0.508n
.ends trace_6db

* 24 inches, 4.31 ns at 100 MHz and 4.05 ns at 1.28 GHz
.subckt trace_12db inp inn outp outn gnd
cendp inp gnd 0.203p
xp1 inp p1 gnd trace_6inch
xp2 p1 p2 gnd trace_6inch
xp3 p2 p3 gnd trace_6inch
xp4 p3 p4 gnd trace_6inch
lendp p4 outp 0.508n

cendn inn gnd 0.203p
xn1 inn n1 gnd trace_6inch
xn2 n1 n2 gnd trace_6inch
xn3 n2 n3 gnd trace_6inch
xn4 n3 n4 gnd trace_6inch
lendn n4 outn 0.508n
.ends trace_12db
