.subckt la_core inp inn outp outn pk1p pk1n cm2 pk2p pk2n nbias vdd vss

* STAGE 1
* One instance a side, so each side draws its own mismatch. The width is for gain (gm/Id near 10
* at 1.25 mA a side) and leaves the offset sigma near 1 mV. L = 0.3 for output resistance.
xm1p s1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=112 l=0.3 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xm1n s1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=112 l=0.3 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xr1p pk1p s1p vss sky130_fd_pr__res_high_po w=5.73 l=7.5    $ 500 ohm, wide for matching
xr1n pk1n s1n vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xmt1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18    $ 10x the nbias diode, about 2.5 mA

* STAGE 2
* Body effect puts Vgs near 0.9 V, and that sets how far stage 1 may swing below VDD
xm2p outn s1p tail2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm2n outp s1n tail2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xr2p pk2p outp vss sky130_fd_pr__res_high_po w=5.73 l=0.92    $ 125 ohm, about 0.6 Vpp a side
xr2n pk2n outn vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xmt2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78    $ 20x the nbias diode, about 4.5 mA

* Common-mode shift for the output-pair gates. I2 is (VDD - Vgs)/R_ref scaled by 20, and Rcm + R2/2
* is about 0.65 of R_ref/20, so the gate common mode follows Vgs of the nbias diode and only weakly
* VDD (1.21 to 1.27 V over the corners).
xrcm vdd cm2 vss sky130_fd_pr__res_high_po w=12 l=0.65    $ 53 ohm, carries all of I2

* ESTIMATED WIRE LOAD
cws1p s1p vss 10f      $ estimated wire load
cws1n s1n vss 10f      $ estimated wire load
.ends la_core
