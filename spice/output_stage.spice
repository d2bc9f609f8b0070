.subckt output_stage inp inn out tail ibias ndac vcasc vdda vss

* STEERING PAIR
* The width trades tail headroom against the LA load and the rise/fall asymmetry
xpairp ibias inp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xpairn dummys inn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* CASCODES
* The bias current joins at the OUT cascode source, so this cascode never turns off and its
* source never floats between bits. The width comes from the OUT capacitance budget, not
* from a small Vdsat, and the cascode may enter triode while OUT dips on a rising edge.
xcascout out vcasc ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
xcascdummy dummy vcasc dummys vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4

* OFF-SIDE HOLD
* 50 uA from ndac keeps the dummy cascode on while the dummy side is off. Without it the
* pair drain floats up to about 1.5 V at ss, above the 1.3 V allowed for the thin pair.
xhold dummys ndac vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* DUMMY LOAD
xrdummy vdda dummy vss sky130_fd_pr__res_high_po w=8 l=1.8     $ about 125 ohm, keeps the dummy cascode saturated at 8 mA

* WIRING
cwireout out vss 77f           $ estimated wire load, OUT within the block
cwireds dummys vss 20f         $ estimated wire load
cwiredummy dummy vss 30f       $ estimated wire load

.ends output_stage
