.subckt la_core inp inn outp outn pk1p pk1n cm2 pk2p pk2n nbias vdd vss

* STAGE 1
* One instance a side, so each side draws its own mismatch. 2.5 mA a side into 250 ohm keeps the
* spiral near 3.5 nH, whose capacitance to substrate resonates well above the band (a 14 nH spiral
* for a 500 ohm load resonated near 2 GHz). The width holds gm/Id near 10. L = 0.3 for output resistance.
xm1p s1n inp tail1 vss sky130_fd_pr__nfet_01v8 w=224 l=0.3 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xm1n s1p inn tail1 vss sky130_fd_pr__nfet_01v8 w=224 l=0.3 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
xr1pa pk1p s1p vss sky130_fd_pr__res_high_po w=5.73 l=7.5    $ two 500 ohm segments a side, 250 ohm, drawn interdigitated
xr1pb pk1p s1p vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xr1na pk1n s1n vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xr1nb pk1n s1n vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xmt1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78    $ 20x the nbias diode, about 5 mA

* STAGE 2
* Body effect puts Vgs near 0.9 V, and that sets how far stage 1 may swing below VDD
xm2p outn s1p tail2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xm2n outp s1n tail2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xr2p pk2p outp vss sky130_fd_pr__res_high_po w=5.73 l=0.92    $ 125 ohm, about 0.6 Vpp a side
xr2n pk2n outn vss sky130_fd_pr__res_high_po w=5.73 l=0.92
xmt2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78    $ 20x the nbias diode, about 4.8 mA

* Common-mode shift for the output-pair gates. I2 is (VDD - Vgs)/R_ref scaled by 20, and Rcm + R2/2
* is about 0.65 of R_ref/20, so the gate common mode follows Vgs of the nbias diode and only weakly
* VDD (1.21 to 1.27 V over the corners).
xrcma vdd cm2 vss sky130_fd_pr__res_high_po w=5.73 l=0.58    $ two 105 ohm segments, 53 ohm, carry all of I2
xrcmb vdd cm2 vss sky130_fd_pr__res_high_po w=5.73 l=0.58
.ends la_core
