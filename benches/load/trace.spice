* LINE SECTION
* A quarter inch of 50 ohm stripline, 41 ps, with its cutoff near 7.8 GHz. Keep four sections an
* inch: at three the cutoff falls to 5.9 GHz and the step response starts to ring.
* The two skin branches, with corners a decade apart, and the one dielectric branch were fitted
* together to a line whose R rises near sqrt(f) and whose loss tangent is near 0.037. The skin
* branches carry most of the loss below 2 GHz and the dielectric branch most of it above.
.subckt trace_section a b gnd
rdc a n1 62.5m
lext n1 n2 2.03n

* skin effect
rskin1 n2 n3 0.142
lskin1 n2 n3 0.618n     $ 37 MHz
rskin2 n3 b 0.781
lskin2 n3 b 0.331n      $ 375 MHz

cline b gnd 0.812p

* dielectric loss
rdiel b d1 690
cdiel d1 gnd 70.5f      $ 3.3 GHz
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
* Each side starts with half a section's C and ends with half its L, so the ladder meets 50 ohm
* at its image impedance at both ends. Without them the return loss falls to about 20 dB at
* 2.56 GHz.

* 12 inches, 2.17 ns at 100 MHz
.subckt trace_6db inp inn outp outn gnd
cendp inp gnd 0.406p
xp1 inp p1 gnd trace_6inch
xp2 p1 p2 gnd trace_6inch
lendp p2 outp 1.015n

cendn inn gnd 0.406p
xn1 inn n1 gnd trace_6inch
xn2 n1 n2 gnd trace_6inch
lendn n2 outn 1.015n
.ends trace_6db

* 24 inches, 4.30 ns at 100 MHz
.subckt trace_12db inp inn outp outn gnd
cendp inp gnd 0.406p
xp1 inp p1 gnd trace_6inch
xp2 p1 p2 gnd trace_6inch
xp3 p2 p3 gnd trace_6inch
xp4 p3 p4 gnd trace_6inch
lendp p4 outp 1.015n

cendn inn gnd 0.406p
xn1 inn n1 gnd trace_6inch
xn2 n1 n2 gnd trace_6inch
xn3 n2 n3 gnd trace_6inch
xn4 n3 n4 gnd trace_6inch
lendn n4 outn 1.015n
.ends trace_12db
