.subckt bias_gen iref nbias ndac ncasc vcasc vdd vdda vss

* DAC REFERENCE
* One tenth of a DAC unit under a cascode on ncasc, so its drain sits at the unit's.
* Keep this device saturated. Every plain copy of ndac below (xcopyn, xvcn) holds its ratio
* only then: with the drains at 0.1 V they ran 15 to 18 % high, and VCASC sat 0.11 V high at ss.
xref nref iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xrefc iref ncasc nref vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.18 ad=4.872 as=4.872 pd=34.18 ps=34.18

* Strap from the diode node to the DAC gate line (about 100 ohm). Keep it small, because a
* larger resistor with the unit gates (tens of pF) puts a second pole in the diode loop.
xstrap iref ndac vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* THIN CASCODE GATE
* The copy has no cascode on purpose. A copy cascoded on ncasc would form a loop with a
* zero-current state and need a start-up circuit.
xcopyn ncascp ndac vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
xcopyp ncascp ncascp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xpushp ncasc ncascp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Replica of a unit cascode at 4.7x the unit's current density, on a foot that copies the
* unit mirror. The mirror drains sit at the foot's drop plus the replica's extra Vgs, so they
* follow the mirrors' own Vdsat rather than the resistor corner (0.18 to 0.23 V, `compliance`
* at the four corners and at ss_lowrc and ff_hot).
xncrep ncasc ncasc ncascs vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=7.78 ps=7.78

* Foot: 1.25x the reference width on ndac, so the copied 100 uA keeps it in triode. Keep the
* ratio well above the copy's error, or the foot saturates and ncasc rails.
xncfoot ncascs ndac vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16

* The bias DAC output swings 0.15 V every bit and couples into ncasc through the
* cascode overlap, so ncasc gets about 8 pF.
xncdec1 ncasc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50
xncdec2 ncasc vss sky130_fd_pr__cap_mim_m3_1 w=40 l=50

* HIGH-VOLTAGE CASCODE GATE
* 67 uA copy, its drain shielded from the VDDA mirror by a g5v0d10v5 device on vdd
xvcn vcasn ndac vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xvcs vcasp vdd vcasn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvcdiode vcasp vcasp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvcpush vcasc vcasp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Replica of the output cascodes (5 um against their 360 um).
* The source resistor holds it near the cascode source voltage (about 0.6 V), so Vgs
* and body effect both track.
xvcrep vcasc vcasc vcascs vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvcres vcascs vss vss sky130_fd_pr__res_high_po w=1 l=17

* The dummy current switches on VDDA, so the cascode gate is held to vss by its own cap.
xvcdec1 vcasc vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xvcdec2 vcasc vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* LA TAIL REFERENCE
* (VDD - Vgs)/R_ref from a res_high_po replica of the LA loads, so I x R follows (VDD - Vgs) and
* the stage 2 common mode follows Vgs. The diode sets the tail gate, so keep it at a low Vov
* (about 0.2 V): the stage 2 tail sits near 0.2 V.
xrref vdd nbias vss sky130_fd_pr__res_high_po w=0.69 l=6.5    $ 3.6 kohm, about 230 uA at tt
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    $ tails in la_core are 10x and 20x
.ends bias_gen
