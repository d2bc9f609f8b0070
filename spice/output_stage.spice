.subckt output_stage inp inn out tail tail0 tail1 tail2 mod0 mod1 mod2 ibias ndac vcasc vdd vdda vss

* STEERING PAIR, ONE SEGMENT A MOD DAC GROUP
* Each segment sits on its own tail with its own DAC group (tail: the always-on 1 mA; tail0, tail1,
* tail2: the 1, 2 and 4 mA bits), so an off group's unit cascodes leave the on tails and the tail's
* capacitance follows the setting. Every segment runs 20 um a side per mA: the 6 mA setting keeps
* the density of the former 120 um pair, and 8 mA gains 33 % of width for its tail.
* Worked at ss_cold and 8 + 4 mA: the rising gate is at 1.336 V at the worst crossing, and a
* segment needs 1.012 V of Vgs at 1 mA per 20 um on a 0.27 V source, so the tail falls to 0.30 V
* against vss, 65 mV over the DAC's 0.238 V compliance there. 30 um per mA would buy 53 mV static,
* less once its Cgs deepens the dip, and an isolated p-well 45 mV of body effect.
* Fingers of 5 um in units of two around their drain, ABBA blocks of 1 mA, sources shared within a
* segment: a segment of n units a side has 2n drain strips and 2n + 1 source strips, all 0.33 um
* wide but the two at its ends (0.31 um), split evenly between its two devices.
xpairp ibias gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpairn dummys gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpair0p ibias g0p tail0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpair0n dummys g0n tail0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.025 pd=21.32 ps=26.61
xpair1p ibias g1p tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=7.325 pd=42.64 ps=47.93
xpair1n dummys g1n tail1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.6 as=7.325 pd=42.64 ps=47.93
xpair2p ibias g2p tail2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=13.925 pd=85.28 ps=90.57
xpair2n dummys g2n tail2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=13.925 pd=85.28 ps=90.57

* SEGMENT GATE SWITCHES
* An off segment's gates are pulled to vss. Left on the LA, an off segment conducts between its
* floating tail and ibias whenever its gate is high, because at 9 mA of bias ibias sits near 0.58 V,
* under the high gate less Vt. Its n side then charges the tail from dummys at every zero and its
* p side empties it into ibias at every one. The floating tails moved between 0.69 and 0.58 V each
* bit, and the laser current crept to its one level (1 + 9 mA at ss: 327 ps rise, 42.5 % eye).
* Transmission gates sized per mA of their segment put the same RC before every segment's gates
* on a side, the always-on one included, so the segments switch together. The A side (inp) has
* 3 um n and 3 um p per mA, the B side (inn) 1 um n and 3 um p: the A gates then fall faster and
* the B gates slower, which evens the laser current's rise and fall. With 2 um n on both sides
* they were 9.9 ps apart at tt (schematic output stage). The channel charge of the switches loads
* the LA: 4 um n and 6 um p on both sides took its bandwidth at ss to 1.49 GHz.
xbgpn inp vdd gp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbgpp inp vss gp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbgnn inn vdd gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbgnp inn vss gn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xinv0n mod0n mod0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0p mod0n mod0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0pn inp mod0 g0p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0pp inp mod0n g0p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs0nn inn mod0 g0n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0np inn mod0n g0n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoff0p g0p mod0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff0n g0n mod0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv1n mod1n mod1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1p mod1n mod1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1pn inp mod1 g1p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1pp inp mod1n g1p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1nn inn mod1 g1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1np inn mod1n g1n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoff1p g1p mod1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1n g1n mod1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xinv2n mod2n mod2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2p mod2n mod2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pn inp mod2 g2p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xs2pp inp mod2n g2p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xs2nn inn mod2 g2n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xs2np inn mod2n g2n vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xoff2p g2p mod2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2n g2n mod2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
