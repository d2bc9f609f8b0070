# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner that showed them.

## LA starved by the first tail reference
The first LA tail reference (11.5 kohm into a 4/1 diode) did not fit the tail mirrors in la_core, which are 10x and 20x a 20/0.5 diode. The tails asked for far more current than the reference gave, stage 2 collapsed, and the output-pair gates sat at VDD (`modulation`, tt: gate common mode 1.80 V, both modulation errors near 100 %).
Fix: the reference branch in bias_gen was sized with the mirrors (3.6 kohm res_high_po into a 20/0.5 diode, about 230 uA at tt).

## One level following the tail at the slow corners
With the unit mirror drains near 0.2 V, the mod DAC needed about 0.3 V at its output at ss_cold. The tail reaches 0.27 V at each crossing, so the thin unit cascodes dropped into triode, and their gate and mirror capacitance (several pF) landed on the tail. The pair current then followed the tail's ringing as C dV/dt, and the one level spread from 8 to 11 mA (`eye`, ss_cold: eye height 62.8 %; ss: 65.6 %).
Fix: the ncasc replica resistor in bias_gen was cut from about 2.1 kohm to 0.9 kohm, so the mirror drains sit near 0.1 V and the cascodes stay saturated (`eye`: 80.0 % at ss_cold, 79.5 % at ss). An intermediate 1.2 kohm gave 77.0 % and 71.2 %.
Side effect: the OUT capacitance at ss rose from 0.588 to 0.687 pF (`outcap`). Lowering VCASC by about 70 mV brought it to 0.603 pF but cost the ss eye 7 points (72.8 %), so that change was not kept. The next entry shows that the low drains were the wrong cure.

## Bias current placement
A separate g5v0d10v5 cascode for the bias current put its own drain on OUT and let the OUT signal cascode turn off between bits. Its source then floated up and slowed the next rising edge: rise and fall were 41.7 and 59.7 ps at tt, 18 ps apart, and OUT carried 0.65 pF at tt and 0.75 pF at ss.
Fix: the bias DAC feeds the source of the OUT signal cascode, which then never turns off (46.4 and 56.0 ps at tt in a scratch bench with a stand-in LA, 0.53 pF).

## Stage 2 peaking overshoot
A 5 nH stage 2 inductor gave a 74 % overshoot of the gate differential at tt when the LA limits. 2.5 nH gives about 30 % at tt and still 3.25 GHz of small-signal bandwidth.

## Bench faults
- The eye deck's `.noise` stored nothing while the transient's save list was active ("no data saved for Noise analysis"). The list is now cleared with `save all` first.
- The first RJ took the square root of ngspice's `inoise_total`, which is already rms, and read 8.1 mV of input noise. The eye decks and the `noise` bench now share one noise section (`benches/load/input_noise.spice`), and both read 0.130 mV at tt.
- `save @v.x...[i]` does not make `i(v.x...)` available after an operating point. The benches save `v.x...#branch`.
- A fixed source EMF put 92 to 107 mV at the pads in the DC modulation test, because the termination follows the resistor corner. The bench now scales the EMF from one trial so the pads see +/-100 mV at every corner.
- After a failed `op`, ngspice leaves an empty plot behind, and a `let` that fails keeps any older vector of its name, so the transfer deck could have printed one setting's current as the next one's. Each figure there has its own vector, and the deck stops at an op whose plot is empty.
- The offset deck's fine sweep takes its bounds from printed values, and a stop rounded low dropped its last point, so the crossing was lost in 12 of 50 samples (`signoff run signoff/saadrv.toml`, tt, at code 0 or code 3). The fine sweep now stops half a step past its third point.
- ngspice's transient fallback for the operating point reports success on a circuit that has not settled. In a trial with gmin and source stepping turned off, it gave laser currents near 0.4 nA at every setting (`transfer`, tt). The transfer table refuses a run whose log shows that fallback.

## Stage 1 spiral resonating in band
With its capacitance to substrate estimated from a footprint that holds Q = 8 at 2 GHz (6.5 turns of 10 um metal5, 296 um across, 0.81 pF), the 14 nH stage 1 spiral resonated near 2 GHz. The LA bandwidth fell to 2.19 GHz at tt and 2.05 GHz at ss, and the response peaked by 3.0 dB at ff (`ac`, each corner, spirals as pi models, first-cut LA).
Fix: stage 1 runs 2.5 mA a side into 250 ohm (pair and tail doubled), so its spiral shrinks to 3.5 nH (3.5 turns of 18 um, 0.52 pF) and resonates near 5 GHz. Stage 2's spiral went from 2.5 to 1.83 nH, because 2.5 nH with its own substrate capacitance peaked the response by 2.2 dB at ff. The LA then gave 23.0 dB and 5.0 GHz at tt, 21.8 dB and 3.7 GHz at ss, and VDD power rose from 14.8 to 19.2 mW at tt (`power`).

## DAC mirrors in triode
With the unit mirror drains at 0.10 to 0.14 V the unit mirrors and the reference device `xref` sat in triode (gds near gm/3 at ss). The mod DAC then lost 1 % of its current at 0.361 V (`compliance`, ss), the plain copies in bias_gen ran 15 to 18 % high, VCASC sat 0.11 V high (2.152 V at ss), and the OUT cascode drifted to the edge of saturation, which is where the 0.688 pF at ss came from (`outcap`).
Fix: the ncasc replica resistor went to about 2 kohm (mirror drains at 0.18 to 0.23 V) and the thin unit cascodes to 168/0.18. Compliance is 0.292 V at ss, OUT carries 0.591 pF at ss, and the ss eye rose to 86.95 % (`eye`, schematic core).
Tried first: 280/0.5 cascodes lowered the ss compliance to 0.312 V, but their drain capacitance on the tail and on ibias cut the ss eye from 79.3 to 72.5 % (scratch deck outside CI).

## Tail dip at the gate crossings
The tail's lowest point comes just after the output-pair gates cross. The falling gate drops faster than the rising one climbs, so the rising side carries the full 6 mA while its gate is only at 1.2 to 1.3 V. On the extracted core the dip reaches 0.273 V at ss and 0.252 V at ss_cold (`eye`), against the 0.35 V of the own row `tail_headroom`. Three attempts, each recorded with its figures:
1. DAC compliance. Mirror drains raised and cascodes shortened (previous entry): compliance 0.361 to 0.292 V at ss, tail unchanged at 0.27 V. The own row `mod_dac_compliance` (0.30 V) is met.
2. Wider output pair. At 180 and 240 um the tail rose only 11 to 18 mV at ss_cold, because the falling gate's larger Cgs deepens the dip, and the fall slowed by up to 10 ps at 240 um (scratch deck outside CI). The pair stays at 120 um.
3. Wider unit cascodes (280/0.5) for a lower compliance cost 7 points of ss eye (previous entry).
4. Tail capacitance, at the crossing itself. A 2 pF MIM from the tail to vss, on top of the cascode source filter of the next entry, raised the lowest tail at 6 mA from 0.319 to 0.339 V at ss_cold, still short, and dropped the 1 mA eye there to 68.6 % (scratch runs outside CI). Not kept.

A shift of the gate common mode cannot close it within its own 1.15 to 1.30 V budget, because ff already sits at 1.266 V and ss_cold would need about 1.31 V. Still open. With the damped supplies and the cascode source filter the tail reaches 0.319 V at ss_cold and 0.332 V at ss (`signoff run signoff/saadrv.toml`), the best figure so far. The one level no longer spreads.
5. The segmented pair, worked as a stack first (Design review, section Output redesign). At 20 um a side per mA every segment keeps the former 6 mA density, and the capacitance that left the tail had held it up, so the lowest tail against the on-chip vss read 0.368, 0.321, 0.316 and 0.422 V at tt, ss, ss_cold and ff with the segments drawn (`signoff sim`, each corner). The segment switches then took it to 0.329, 0.289, 0.283 and 0.386 V, because the slower gates spend longer near the crossing. A longer R_ref in bias_gen (6.8 instead of 6.5 um) raised the gate common mode by 8.6 mV at ss and 17 mV at ff (`ac`, scratch copy), so the common mode reaches its 1.30 V bound at ff long before ss gains the 30 mV it needs. The body effect that an isolated p-well would remove is 45 mV at ss_cold for a 0.27 V tail (an op of one segment at 1 mA), not the 0.11 V estimated, and each well's junctions would join a tail. Not taken. Still open, with its best figure. Against the DAC's own compliance (`compliance`, 0.292 V at ss and 0.238 V at ss_cold) the tail keeps 45 mV at ss_cold, and at ss it dips 3 mV under it for a moment at the crossings.

## Off-side drain and edge skew
The off side's pair drain floated to 1.48 V at tt and 1.56 V at ss (`modulation`), above the 1.3 V the thin pair is given. A 50 uA mirror from ndac into the dummy side (`xhold` in output_stage) holds it at 1.141 V at ss. A 100 uA hold alone left the tt fall at 56.75 ps, so the hold current does not set the edge skew; the DAC change above moved the rise by +2.4 ps and the fall by -1.6 ps, and the skew is 7.0 ps at tt on the extracted core (`eye`).

## Layout faults met while drawing
- Magic's `save build/layout/la_core` renamed the cell to its path, so signoff found no cell la_core in the GDS. The script changes into build/layout before `gds write` and `save`.
- Tcl `expr` turned the coverage value "+30" into 30, so the B-side drain metal was centred instead of anchored, and LVS reported 24 devices against 6. The anchor is now looked up and never passes through `expr`.
- A loop variable and an array shared a name, the script stopped, and Magic still exited 0. `make layout` now removes the GDS first and fails when no new one is written.
- The first stage 2 poly bridge stopped 0.04 um short of the second finger and left a poly.2 notch in both DRC decks. The bridge now spans to the far edge of that finger.

## Stage 1 drains loaded by the first drawn wiring
The first drawn core put 22 fF between s1p and s1n and 42 fF from each drain to tail1. Paired feeds 0.2 to 0.3 um apart, drain metal over the whole finger and stage 2 gate tracks on both sides were the causes, and the extracted bandwidth at ss was 1.81 GHz (`signoff run signoff/la_core.toml`).
Fix: drain metal only under its own strap, narrower drain straps with 1.2 um gaps, stage 2 gates reached from the top, and the two sides' feeds kept apart. That gave 7 and 24 fF, and 2.24 GHz at ss. The LA response has a shelf between about 1.5 and 4 GHz, so a few fF move `bw_ghz` by whole GHz, and a layout change is judged by the extracted curve rather than the single figure.

## Model edges against the transistors
The first model put its tanh limit before the peaked response, had one current slew for both edges, and fitted the output stage from a 10 ps gate step. Driven that fast, the output stage rose in 56 ps and fell in 50 ps at tt, while the channel rises in 48.7 ps and falls in 55.8 ps. With an 80 to 100 ps gate ramp the same block gives 47 and 56 to 59 ps, so the output stage's edges depend on how fast its gates move. The model's rise read 54.4 ps at tt, 11.7 % long.
Fix: the output stage step is driven by a linear ramp with the LA's own 20-80 % edge, and the rise and fall get their own slew. That gave a rise error of 1.7 % at tt, but 19.3 % at ss (`signoff sim signoff/saadrv.toml model`, each corner).

Two causes were left at ss. The pad amplitude follows the termination's resistor corner (213 mVpp at ss, 185 at ff), and the model had been driven with 200 mVpp and an ideal 100 ps ramp. And the eye measurement took its one and zero levels at the phase of widest opening, which in the model's record sat on the ringing peak after each edge. Its amplitude then read 6.77 mA against 6.00 mA for the transistors, and the 20-80 % levels of its edges moved with it.
Fix: the LA step gives the pad amplitude and edge that drive the model. The limit now follows the peaked response, and the LA's slew is the one that gives its measured 20-80 % edge. The cathode loop and both slews are fitted over the whole output stage step instead of from the first two ringing extrema. `eye.measure` now takes the levels and the opening at the eye centre, half a UI from the mean crossing, as oscilloscopes do. The rise errors are then 3.6 % at tt, 0.6 % at ss, 3.9 % at ss_cold and 6.8 % at ff, and the fall errors 1.0, 8.4, 12.6 and 1.5 % (the model bench of `signoff run signoff/saadrv.toml`). Moving the eye measurement also moved the transistor figures: at tt the eye height went from 95.0 to 88.4 %, the rise from 48.7 to 47.1 ps and the fall from 55.8 to 54.4 ps, and the lowest eye is now 78.5 % at ss_cold.

## Supplies rung by the IP's own data
Each supply pin's 1.5 nH wire and the 18 pF of plain MIM on VDD and on VDDA formed a tank near 0.9 GHz whose only loss was the wire's 0.1 ohm. The dummy current switches 6 mA on the VDDA pin every bit, because the VCSEL's anode has its own wire, and that rang both tanks. In the eye run at ss_cold the on-chip VDD - VSS moved by 328 mV peak to peak and VDDA - VSS by 375 mV, and the sampled one level spread with it (`eye`, ss_cold, with the supply nodes saved: eye 78.5 %, TJ 0.040 UI, lowest tail 0.252 V).
Fix: 108 pF of MIM on each supply, in series with res_high_po sections near the tank's 3.7 ohm characteristic impedance. With 4.4 ohm on both, VDD rippled by 25 mV and VDDA by 50 mV at ss_cold, at the edge of the 50 mV own rows, because the dummy current's steps drop across VDDA's resistor. VDDA's resistance went to 2.9 ohm (37 mV; a plain 18 pF in parallel instead gave 34 mV). The ss_cold eye went to 89.7 % with 0.031 UI of jitter and a lowest tail of 0.313 V.

## DAC compliance at the low-resistor crossing
The ncasc replica in bias_gen set the unit mirror drains with 100 uA through a 2 kohm res_high_po, so the drains followed the resistor corner while the mirrors' Vdsat followed the devices and temperature. At ss_lowrc (ss, 85 C, 1.71 V, low resistors) the drains sat at 0.182 V against a Vdsat of 0.171 V, a unit's gds rose to 1.15 mS (0.46 mS at ss), and the mod DAC lost 1 % of its current at 0.301 V (`compliance` at ss_lowrc in the crossings configuration), over the 0.30 V of `mod_dac_compliance`.
Fix: the replica is now 3.6/0.18, at 4.7 times the unit cascode's current density, on a 45/1 foot whose gate is on ndac. The copied 100 uA keeps the foot in triode, so the drains follow the mirrors' own Vdsat (0.18 to 0.23 V over the corners) and not the resistors. Compliance is 0.2918 V at ss and at ss_lowrc, 0.2875 V at ff_hot, 0.2590 V at tt, 0.2374 V at ss_cold and 0.2341 V at ff (`compliance`). A scratch sweep with ideal drain voltages found no drain setting below 0.2928 V at ss, so bias_gen is at its limit. Unit cascodes of 224/0.18 would give 0.2841 V at ss but slow each ss edge by about 3 ps (scratch runs outside CI), and they were not taken.

## Ringing at the lowest modulation setting
At 1 mA of modulation on 2 mA of bias the laser current overshot its rising step by about 70 %, and a lone one dipped through the mid level: 71.1 % with 0.499 UI of jitter at ss_cold, with the supplies already damped (`eye_1ma`). The tail follows the higher output-pair gate through each crossing and through the gate's overshoot (1.466 V settled, 1.560 V peak at ss_cold), and the on side charges the 0.75 pF of mod DAC cascode drains on the tail as it goes. A scratch run at ss_cold showed pulses of up to 1.2 mA, small against a 6 mA step and as large as a 1 mA one. The off DAC units take no part at this setting, because their internal nodes sit near 0.41 V, below the tail.
Fix: a 1 pF MIM on the OUT cascode source. With the cascode's 1/gm it filters the pulse, and most at the lowest currents. It raised OUT by 22 fF at ss (0.591 to 0.613 pF, `outcap`), over the 0.6 pF budget, so the output cascodes went from 400 to 360 um. In the sign-off run, with the DAC's spare unit on the tail as well, OUT carries 0.569 pF at ss, the 1 mA eye is 84.8, 82.8, 73.5 and 91.4 % at tt, ss, ss_cold and ff, and the 6 mA eye 92.8, 91.9, 91.6 and 92.1 %. The price is slower edges: 54.1 and 62.4 ps at tt, against 45.5 and 53.1 ps before.
Tried first: a 75 ohm and 2 pF snubber on the same node left the dip through the mid level (0.525 UI), and 0.7 pF of MIM with the 400 um cascodes reached only 72.5 % at ss_cold while OUT stayed at 0.611 pF at ss (scratch runs).
The segmented pair has since taken the mod DAC's capacitance off the on tails and the filter is gone. The 1 mA eye now reads 92.8, 93.4, 94.7 and 92.8 % at tt, ss, ss_cold and ff (`signoff run signoff/saadrv.toml`).

## DAC spare unit tied to vss stalled a transient
With the spare unit's mirror gate tied straight to vss in the mod DAC, the LA step deck of the model benches made no progress at ss_cold: `signoff sim signoff/saadrv.toml model_gain --corner ss_cold` ran into its 10 minute limit, and the same deck cut to 2 ns did not finish in 75 s. Without the spare unit it ran in 28 s, and on the DAC with its `base` parameter in 27 s. Switched-off bit units have the same topology and simulate normally, and the cause was not found.
Fix, as a workaround for what was seen: the spare unit has its own switch like the bits, and its port takes a static level (vdd in the bias DAC, vss in the mod DAC). The deck then runs in 34 s, and `model_gain` at ss_cold reads 24.20 dB.

## Model fit refused the filtered output stage
With the cascode source filter, the output stage's fall in the model's block simulation rings with a second extremum larger than its first (undershoot 0.28 mA, then overshoot 0.30 mA at tt). The log-decrement guess of the cathode loop refused it, and the `model` and `model_gain` benches stopped at tt and ss (`signoff run signoff/saadrv.toml`), so `model_rise` and `model_gain` gave no value there. The output stage step also still had the plain 18 pF on each supply, which the channel no longer has.
Fix: the first guess comes from whichever edge rings cleanly (the rise at tt and ss), and the least-squares grid about it fits both edges as before. The output step now includes the channel's supply decoupling subcircuit. `model_rise` is then 4.7 % at tt, and `model_gain` 22.97 dB at tt and 21.74 dB at ss.
With the stage 2 half-load fault applied, the halved gate swing left neither edge ringing cleanly at tt and ss, so `model_gain` gave no value there and the faults check could not catch the fault (`signoff run signoff/saadrv.toml`, faults). With no clean edge the guess is now the loop of the bench's own elements (two 1.5 nH wires, about 0.55 pF, 50 ohm: 3.9 GHz, damping 0.34). On a patched copy `model_gain` then reads 17.85 dB at tt and 16.37 dB at ss, both under the 18 dB of the row.

## Transient stall at the largest setting
The eye at 9 + 8 mA at ss_cold (`eye_max` in `make crossings`, corner ss_cold_max) made no progress: ngspice ran for 23 minutes of CPU without finishing, where an eye takes about 2. A 26 ns trial of the same deck also stalled, and each of three unrelated changes let it finish in 16 to 22 s: the old ncasc replica, the DAC without its spare unit, or the old plain decoupling. It is a numerical fragility of the trapezoidal integration, not a fault of one block. Gear integration (17 s) or a gmin of 1e-10 S (17 s) also cleared it, and trtol=1 did not.
Fix: the sign-off configuration sets gmin to 1e-10 S, which adds 100 pA/V across each junction and leaves the trapezoidal integration, and so the ringing the eye benches measure, as it was.

## Slow rise at 1 mA on 9 mA of bias
The cascode source filter that opened the 1 mA eye at 2 mA of bias slows the rise at 1 mA on 9 mA. After a fast first 70 % the laser current creeps to its one level over about 200 ps, while the OUT cascode source settles 25 mV lower, and the 20-80 % rise reads 141.1 ps at ss against the 120 ps that `make range` holds at every setting (`eye_1ma_9ma`, ss; 89.3 ps at tt). The cascode stays saturated there (0.19 V of margin at 1 + 9 mA, `make transfer CORNER=ss`). Three sizes of the filter, each at ss for 1 + 9 mA and at ss_cold for the own row at 1 + 2 mA (scratch copies of the tree, `signoff sim`):
1. 1 pF, kept: rise 141.1 ps, 1 mA eye 73.5 % with 0.019 UI.
2. 0.7 pF: rise 111.7 ps, 1 mA eye 71.0 %.
3. 0.5 pF: rise 87.7 ps, 1 mA eye 68.2 %, under the 70 % of `eye_1ma_height`.
Without the filter the rise is 62.8 ps, and the 1 mA eye at ss_cold had 0.50 UI of jitter. No size holds both with margin, so the filter stays at 1 pF, which holds the own rows of the sign-off run, and the slow rise at 1 + 9 mA is listed with its best figure. A cure would remove the charge at its source, the mod DAC's cascode drains on the tail and the gate overshoot that the tail follows, and none was tried. With the output stage and the DAC drawn and the filter at 1.27 pF, the rise reads 193.0 ps at ss and 138.5 ps at tt (`make range`, and Tail capacitance of the drawn DAC below).
The filter is gone with the segmented pair. Its first cut read 327 ps at ss from a different charge (Off segments pumping charge at high bias), and the segment switches brought the rise to 80.5 ps at ss (`signoff sim benches/range/range.toml eye_1ma_9ma --corner ss`).

## Dummy fingers of the drawn output pair
The pair is one row of 48 fingers with a dummy finger at each end. Dummies in the same diffusion with their gates on vss failed LVS, because a device whose gate is on vss and whose strips are both on the tail is not a shorted device, and LVS counts it. Dummies shorted on the tail passed LVS, but Magic then gave the tail's whole diffusion to a dummy once more, and the extracted tail carried 86.3 um2 of junction against the 44.35 um2 drawn (`signoff extract signoff/output_stage.toml output_stage`).
Fix: each dummy has its own diffusion with every terminal on vss. The extracted tail then carries 41.05 um2 and 266.4 um of perimeter, as drawn.

## Current DAC layout faults met while drawing
- The kit alternates the gate contacts of short fingers, so each unit cascode had an unused bottom pad of 0.067 um2 of metal1, under the 0.083 um2 minimum. The pad is grown downward to 0.096 um2.
- With a guard ring alone, the middles of the 60 um mirror fingers and 84 um cascode fingers were more than 15 um from a substrate tap (LU.2 in Magic's rules). A tap strip stands in every gap between unit columns and beside each cascode, which took the unit pitch from 8.6 to 9.4 um.
- A metal2 tie from a cascode's tap up to the ring crossed the ncasc exit and shorted ncasc to vss. ncasc now leaves on metal3.

## Drawn DAC units against the reference
With the unit mirrors drawn as 6 fingers of 60 um instead of 30 of 12 um, each unit runs about 1.0 % high against `xref` in bias_gen, which keeps its 12 um fingers. `modulation` at ss reads 0.64 % at 2 mA and 0.47 % at 8 mA with the extracted DAC, against 0.36 and 1.40 % before. The new schematic alone gives 0.71 and 0.41 %, and the same schematic at 30 fingers 0.34 and 1.38 %, so the shift comes from the finger width, not from the drawing. Both errors stay far inside the 10 % of the rows, so the reference is left as it is until bias_gen is drawn, where its fingers can match the units'.

## Tail capacitance of the drawn DAC
The drawn DAC put 426 fF of extracted wiring on its output, where the schematic had 15 fF. Of that, 305 fF is between the output and the nine unit cascode sources (about 34 fF a unit, mostly the cascodes' own 84 um source and drain strips side by side, which a bare two-finger device already extracts as 25.5 fF), and 91 fF goes to vss. On the mod DAC that output is the pair's tail, so each crossing moves about half as much charge again. With the output stage and both DACs extracted and the 1 pF cascode source filter, the 1 mA eye at ss_cold fell from 73.5 to 69.8 %, under the 70 % of `eye_1ma_height`, and the 6 mA eye to 88.5 % at ss_cold and 89.8 % at tt (`signoff sim signoff/saadrv.toml eye_1ma` and `eye`, single corners).
Attempts, each on the three extracted blocks at ss_cold:
1. Narrower out risers in the DAC (1 um instead of 3.1 um) took only 7 fF off the output (`signoff extract` on a scratch copy), so the coupling is the cascodes' own and the drawing keeps its risers.
2. More filter on the OUT cascode source, as an extra MIM at the top level of a scratch copy: 0.3 pF more gave 70.6 % at 1 mA, and 0.5 pF more gave 70.7 %, so the gain levels off.
3. Kept: the filter MIM grew from 22 x 22 to 30 x 20.5 um (1.27 pF). The 1 mA eye reads 70.6 % at ss_cold, 78.7 % at tt, 77.8 % at ss and 86.8 % at ff, and the 6 mA eye 88.4 % at ss_cold and 87.7 % at ss, under the 88 % budget there.
The cure that the architecture names for this charge is a segmented pair, whose tail capacitance follows the setting. It redraws the output stage and the mod DAC and is not part of this drawing.
The other end of the range pays for it. `make range` on three extracted blocks gives, at 1 mA on 9 mA of bias, 64.8 % of eye at ss and 63.4 % at ff, 0.347 UI of jitter at tt, and a rise of 138.5 ps at tt and 193.0 ps at ss, all listed. The drawn bias DAC adds its own 0.43 pF to the filtered node, since its output is the OUT cascode source. No filter size held both ends on the schematic blocks either (Slow rise at 1 mA on 9 mA of bias), so these stay open for the segmented pair.
The segmented pair has since replaced the filter (Off segments pumping charge at high bias, below), and `make range` figures are in Design review, section Output redesign.

## Cascode operating point on the extracted output stage
`make transfer` read the OUT cascode's Vds and Vdsat from `@m.xrig.xdut.xout.xcascout...`, a name that extraction renumbers finger by finger. A copy of the cascode driven from the channel's nets by voltage-controlled sources at the top of the deck gave a singular matrix, because ngspice made new nodes of the hierarchical names instead of joining the channel's.
Fix: the deck reads the terminal voltages after the op with the input high and sets a copy of the cascode, standing apart from the channel, to them through plain sources, and the copy settles in the next op. On the schematic the copy's Vds and Vdsat agree with the device's own to 3 uV at every setting tried (`transfer`, tt).

## Equaliser pole on the LA input
The first equaliser had plain 62 ohm loads. Into stage 1's input (about 1 pF with the pair's own drains) that pole sat near 2.6 GHz, and on the extracted LA, whose own response at ss falls slowly from 2.1 GHz, the bandwidth from the pads to the gates fell to 1.37 GHz at ss (`ac`, ss). A 45 ohm load gave 1.53 GHz with only 19.4 dB, and a fixed zero at code 0 (a 22 or 32 ohm short with up to 2 pF a side) moved it by less than 0.04 GHz (scratch runs on the `ac` deck, ss, extracted LA).
Fix: a 2.88 nH spiral over each 62 ohm load (3.5 turns of 14 um metal5, 210 um across). The equaliser's own pole moved past 5 GHz and `ac` read 2.34 GHz and 23.4 dB at ss. The next entry took the loads to 45 ohm under 1.5 nH spirals (2.5 turns of 20 um, 210 um across), and `ac` on the drawn equaliser reads 2.05 GHz and 20.5 dB at ss.

## 1 mA eye with the equaliser's gain
With 62 ohm loads the equaliser had 2.8 dB of gain at code 0 at ss_cold. The LA, driven harder, swung the output-pair gates by 1.66 V peak to peak against 1.51 V without the equaliser, and the 1 mA eye fell from 71.2 to 63.0 % at ss_cold (`eye_1ma`, ss_cold, scratch copies with the equaliser in the path and bypassed; the landed channel read 70.6 %). A 2.09 nH spiral on the same loads gave 64.6 %.
Fix: 45 ohm loads under 1.5 nH spirals, which bring the code 0 gain near 0 dB (72.6 % in the same scratch run).

## Equaliser load mismatch
Each load was first one res_high_po of 11.46 x 0.9 um. On one mismatch sample the offset was -3.7 mV at code 0 and -16.7 mV at code 3, and ideal loads in the same sample gave -0.2 and -0.5 mV (`offset`, tt, sample 3, scratch copies that kept every device so the draws stayed the same). The loads follow the equaliser's gain, so their mismatch is multiplied by the degeneration at code 3.
Fix: each load is ten segments of 5.73 x 9.6 um in parallel (550 um2 against 10 um2). Three samples then gave an offset sigma of 0.37 mV at code 0 and 1.07 mV at code 3 (`offset`, tt).

## Code 3 boost as a low shelf
With 6 pF across the sources and 328 ohm at code 3, the zero sat at 81 MHz and the boost at 1.28 GHz was 12.3 dB, but the response through the 12 dB trace rose by 3.5 dB at 320 MHz before it fell, and the eye through that trace had 0.41 UI of total jitter with 149 ps of DJ (`eye_trace12`, tt, eye height 89.0 %). A linear model of the pulse response (the measured pads-to-gates response at code 0, the trace's S21 and the degeneration's zero and pole) gave 120 ps of DJ for that setting and 15 ps for 200 ohm with 3 pF.
Fix: unit capacitors of 1 pF across the sources (2 pF a side), 200 ohm at code 3 and 117 and 145 ohm at codes 1 and 2. The code 3 boost is now 9.2 dB at tt on the drawn equaliser, because the least jitter through the trace comes with less than its 12 dB of loss: the LA's own roll-off and limiting take the rest.

## Boost step at ss
With 157 ohm at both codes 1 and 2, code 2 added only 1.88 dB over code 1 at ss and 2.13 dB at tt (`boost`), against the own row's 2 dB.
Fix: code 1 dropped to 125 ohm, which gave 2.82 dB at tt and 2.65 dB at ss on the schematic. The drawn equaliser has about 145 fF more on each source than its schematic, which lifts code 1 most, and the step fell to 2.12 dB at ss (`signoff run signoff/ctle.toml`). Code 1 is now 117 ohm, and the extracted step is at least 2.43 dB (ss).

## Narrow output runs of the split DAC and the pair's tails
The first drawing of the DAC with one output a group ran the 2 and 4 mA lines on metal4 at 0.34 and 0.6 um, the least that held a via3 row and the current density. Worked from the drawn metal, their drains sat up to 7.3 mV below the pins. The first tail tracks under the segmented pair were metal3 at 0.3 um (0.6 um for the 4 mA tail), and the far source strip of the 4 mA segment sat 14.3 mV above its pin. Every mV there comes off the DAC's headroom under the tail, and no bench sees it, because the extraction keeps capacitance only.
Fix: the DAC lines are 2.0 and 2.5 um (drains within 1.2 to 2.1 mV of their pins) and the tail tracks 0.6 to 2.4 um (3.7 to 7.4 mV from the far source strip to the pin), for a few fF each. Both are worked beside the metal in the layout scripts.

## Tail measured against the board ground
The eye decks wrote the tail against the board's ground, while the mod DAC sits on the on-chip vss, which the VSS wire moves by up to 52 mV at 8 + 4 mA at ss_cold (a scratch copy of `eye_8ma_4ma` with the schematic output stage and DAC, every tail and vss saved). In that run the lowest tail read 0.274 V against ground and 0.305 V against vss. The decks now write the tail against vss, so `tail_min_v` is what the DAC's output devices see. Figures recorded before this change are against ground.

## Off segments pumping charge at high bias
With the segmented pair, an off segment's tail floats. At 9 mA of bias the OUT cascode carries 10 to 12 mA, so its source (ibias) sits near 0.58 V at ss, under the high gate less Vt. The off segment's p side then conducts between its tail and ibias whenever the p side's gate is high, and its n side charges the tail from dummys whenever the n side's gate is high. In a run with the nodes saved (1 + 9 mA at ss, every block extracted), the floating tails moved between 0.69 and 0.58 V each bit, ibias followed them down by 28 mV over 600 ps, and the laser current crept from 9.52 to 10.05 mA over the same time. `make range` read 42.5 % of eye, 0.974 UI of jitter and a 327 ps rise at 1 + 9 mA at ss, 65.8 % and 140 ps at tt, and a 131 ps rise at 3 + 9 mA at tt. With the gates of the off segments tied to vss in a scratch copy (schematic output stage), 1 + 9 mA at ss gave 96.4 % and 51.5 ps.
Fix: each segment's gates are reached through a CMOS transmission gate from the LA, and an off segment's gates are pulled to vss (the always-on segment has a transmission gate too, so every segment sees the same RC). With the schematic output stage, 1 + 9 mA at ss then gave 95.2 % and 54.5 ps, and 1 mA on 2 mA of bias 96.3 % with 0.976 mA at the eye centre at ff (83.3 % and 0.872 mA before), so most of what had looked like the laser loop's ringing at 1 mA was this charge.
The switches load the LA through their channel charge. With 4 um n and 6 um p per mA the bandwidth at ss came down from 1.95 to 1.49 GHz (schematic output stage, `ac`), under the specification's 1.5 GHz, and with 2 um n and 3 um p per mA to 1.57 GHz. The stage 1 and stage 2 spirals then grew from 3.50 and 1.83 nH to 4.63 and 2.14 nH (3.5 turns of 18 um, 300 um across, and 2.5 turns of 25 um, 280 um across), which gives 1.70 GHz at ss with every block extracted (`signoff run signoff/saadrv.toml`) and, with equal switches on both sides, 1.41 dB of peaking at ff. A larger equaliser spiral gave more (2.12 GHz at 2.08 nH) but changes the boost of every code, and it was not taken.
The switches cost edge speed. With every block extracted and 2 um n and 3 um p per mA on both sides, the 6 mA edges were 59.1 and 69.8 ps at tt, 10.7 ps apart against the 10 ps of `edge_skew`, and 90.4 and 104.6 ps at ss. Doubling the p devices took the tt edges only from 51.7 and 61.6 to 48.3 and 58.1 ps (schematic output stage) for 0.11 GHz of the LA's bandwidth, and no size of the hold mirror (9 to 36 um) moved the skew. The A side's switches now have 3 um n per mA and the B side's 1 um, so the A gates fall faster and the B gates slower: the edges are 61.1 and 67.8 ps at tt, 6.7 ps apart, and 91.9 and 103.3 ps at ss, against 49.3 and 54.7 ps and 56.6 and 66.2 ps without the switches, and the jitter at ss rose from 0.054 to 0.143 UI (`signoff run signoff/saadrv.toml`). Cutting the A side's p devices to 2 um per mA as well took the skew to 1.0 ps but the ss fall to 117.6 ps, and the eye through the 12 dB trace at ss to 67.3 % with 0.258 UI, under its rows, so it was not kept.

## Laser loop ringing at the eye centre
With the segmented pair and its switches the amplitude at the eye centre is within 5 % of the setting at 1 and 6 mA at tt, ss and ss_cold, but at ff it reads 5.56 mA at 6 mA (7.3 % under) and at 8 mA it misses too (Design review, section Output redesign). That is the limit case of the architecture's table at ff (5.56 mA with no DAC on the tail and no filter), the cathode loop ringing with its trough near the eye centre. Attempts at ff on the segmented pair without its switches, output stage and DAC as schematics (`signoff sim`, `eye` and `eye_1ma`, scratch copies):
1. The segmented pair alone: 5.52 mA and 0.872 mA at the eye centre, eyes 91.3 and 83.3 %, edges 41.9 and 43.9 ps at 6 mA.
2. A series RC from OUT to VDDA at the top level. 100 ohm with 0.3 pF gave 5.93 and 0.951 mA, eyes 97.1 and 94.9 %, edges 68.3 and 65.9 ps. 150 ohm with 0.2 pF gave 5.84 and 0.931 mA with 59.4 and 58.1 ps edges, and 200 ohm with 0.15 pF 0.919 mA at 1 mA. With the RC inside the output stage, `outcap` at ss read 0.650 pF for 150 ohm and 0.2 pF and 0.606 pF for 200 ohm and 0.15 pF, against 0.475 pF without it, so any damper that helps breaks the 0.6 pF of `out_capacitance` once the drawn stage's wiring is added (0.541 pF at ss drawn, with the switches).
3. A 0.4 pF MIM on the OUT cascode source, a smaller cascode source filter: 5.56 and 0.877 mA, edges 45.4 and 47.0 ps. Not kept.
A smaller stage 2 spiral (1.43 or 1.16 nH instead of 1.83) moved the 1 mA amplitude at ff only from 0.845 to 0.855 mA on the drawn segments without their switches, so the LA's gate overshoot was not what took it. The damper is the only lever that reached 5 %, and the OUT capacitance row rules it out, so `amplitude_6ma` stays listed at ff.
