.subckt output_stage inp inn out tail ibias ndac vcasc vdda vss

* STEERING PAIR
* The width trades tail headroom against the LA load and the rise/fall asymmetry. Drawn as one row of
* 48 fingers of 5 um, units of two fingers around their drain, ABBA, dummies on their own diffusion
* at the ends. The kit's strips beside 0.15 um gates are 0.33 um wide (0.31 um at the row's ends):
* twelve drain strips a side, and 25 source strips on the tail (41.05 um2), split evenly here.
xpairp ibias inp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=19.8 as=20.525 pd=127.92 ps=133.21
xpairn dummys inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=19.8 as=20.525 pd=127.92 ps=133.21

* CASCODES
* The bias current joins at the OUT cascode source, so this cascode never turns off and its
* source never floats between bits. The width comes from the OUT capacitance budget, not
* from a small Vdsat, and the cascode may enter triode while OUT dips on a rising edge.
* Drawn as 18 fingers of 20 um: nine inner drain strips and ten source strips, the two outer ones
* included, each 0.29 um wide.
xcascout out vcasc ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=0.5 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8
xcascdummy dummy vcasc dummys vss sky130_fd_pr__nfet_g5v0d10v5 w=360 l=0.5 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8

* OFF-SIDE HOLD
* 50 uA from ndac keeps the dummy cascode on while the dummy side is off. Without it the
* pair drain floats up to about 1.5 V at ss, above the 1.3 V allowed for the thin pair.
xhold dummys ndac vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* OUT CASCODE SOURCE FILTER
* The tail follows the higher gate through each crossing and overshoot, and the on side
* charges the tail's capacitance on the way, in pulses as large as the 1 mA step. With the
* cascode's 1/gm this MIM filters that pulse, most at the lowest currents. The drawn mod DAC
* put 0.43 pF more on the tail than its schematic had (mostly the unit cascodes' own strip
* coupling), and the 1 mA eye at ss_cold fell to 69.8 %, so the MIM grew from 1 to 1.27 pF.
xcibias ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=20.5     $ 1.27 pF

* DUMMY LOAD
* About 125 ohm, keeps the dummy cascode saturated at 8 mA. Two standard 5.73 um segments of 3.15 um
* in parallel, 125.6 ohm at tt in an ngspice op with 1 V across (the former 8 x 1.8 um: 125.5 ohm),
* 146.3 and 140.3 ohm at high R and 85 and -20 C, 106.0 ohm at low R and -20 C.
xrdummya vdda dummy vss sky130_fd_pr__res_high_po w=5.73 l=3.15
xrdummyb vdda dummy vss sky130_fd_pr__res_high_po w=5.73 l=3.15

.ends output_stage
