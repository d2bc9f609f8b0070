.subckt output_stage inp inn out tail tail0 tail1 tail2 ibias ndac vcasc vdda vss

* STEERING PAIR, ONE SEGMENT A MOD DAC GROUP
* Each segment sits on its own tail with its own DAC group (tail: the always-on 1 mA; tail0, tail1,
* tail2: the 1, 2 and 4 mA bits), so an off group's unit cascodes leave the on tails and the tail's
* capacitance follows the setting. Every segment runs 20 um a side per mA: the 6 mA setting keeps
* the density of the former 120 um pair, and 8 mA gains 33 % of width for its tail. An off segment's
* tail floats up under its gates and loads the LA with little more than overlap.
* Fingers of 5 um in units of two around their drain, ABBA blocks of 1 mA, sources shared within a
* segment: a segment of n units a side has 2n drain strips and 2n + 1 source strips, all 0.33 um
* wide but the two at its ends (0.31 um), split evenly between its two devices.
xpairp ibias inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpairn dummys inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpair0p ibias inp tail0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpair0n dummys inn tail0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpair1p ibias inp tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=7.325 pd=42.64 ps=47.93
xpair1n dummys inn tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=7.325 pd=42.64 ps=47.93
xpair2p ibias inp tail2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=13.925 pd=85.28 ps=90.57
xpair2n dummys inn tail2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=13.925 pd=85.28 ps=90.57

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

* DUMMY LOAD
* About 125 ohm, keeps the dummy cascode saturated at 8 mA. Two standard 5.73 um segments of 3.15 um
* in parallel, 125.6 ohm at tt in an ngspice op with 1 V across (the former 8 x 1.8 um: 125.5 ohm),
* 146.3 and 140.3 ohm at high R and 85 and -20 C, 106.0 ohm at low R and -20 C.
xrdummya vdda dummy vss sky130_fd_pr__res_high_po w=5.73 l=3.15
xrdummyb vdda dummy vss sky130_fd_pr__res_high_po w=5.73 l=3.15

.ends output_stage
