# saadrv

saadrv is a single-channel 2.56 Gb/s VCSEL driver hard IP for SKY130. A 100 ohm terminated CML input feeds a continuous-time linear equaliser (CTLE) for lossy board traces, set by a 2-bit pin word, and then a two-stage NMOS limiting amplifier (LA) with shunt inductive peaking. The LA steers a thin-oxide NMOS pair under g5v0d10v5 cascodes, which switches the modulation current between the VCSEL cathode and an on-chip dummy load on the anode supply. Two cascoded mirror DACs set the modulation current (1 to 8 mA) and the laser bias current (2 to 9 mA) from 3-bit pin words, referenced to a 100 uA bench current at IREF.

```
          VDD        VDD                  VDD                      VDDA          VDDA (board)
           |          |                    |                         |               |
           |       L1, R1            Rcm, cm2, L2, R2              dummy R         bond wire
INP --+  Rcm, L0, RL  |                    |                         |               |
      Rt [CTLE] -> [stage 1] --------> [stage 2] --- gates ---> [NMOS pair       VCSEL
INN --+  Rs, Cs      NMOS CML            NMOS CML                 g5v0d10v5] --------+ OUT
      |  EQ[1:0]      | I1                 | I2                   |      |
     VCM  tails mirrored from nbias                            mod DAC  bias DAC
                                                               (tail) (OUT cascode source)
           bias_gen: nbias = (VDD - Vgs)/R_ref, ndac and ncasc from IREF, VCASC from VDDA
```

The CTLE is an NMOS CML pair with split tails, 2 mA a side, into 45 ohm loads under 1.5 nH spirals, which keep the pole of stage 1's input capacitance past 5 GHz. Its gain at code 0 is near 0 dB, because more gain there drives the LA harder, and the larger swing at the output-pair gates costs the 1 mA eye. Its sources are joined by a resistor network and three switched MIM units a side. Code 0 shorts the sources and is flat, while codes 1 to 3 put 117, 145 and 200 ohm and one, two and three 1 pF units across them, so each code trades DC gain for boost at 1.28 GHz. Two inverters make the complements of EQ0 and EQ1 for the resistor switches. The degeneration at code 3 was set for the least jitter through a 12 dB trace rather than for the largest boost. Each load is ten res_high_po segments, because the loads' mismatch is multiplied by the degeneration at the top code.

The bias DAC feeds the source of the OUT-side cascode, so that cascode never turns off between bits, and a 50 uA mirror holds the dummy side's source below 1.3 V while that side is off. The steering pair is split into four segments, one for each modulation DAC group (the always-on 1 mA and the 1, 2 and 4 mA bits), each on its own tail with its own DAC units and all at 20 um a side per mA. The tail's capacitance then follows the setting, because an off group's unit cascodes leave the on tails. Each segment's gates are reached from the LA through a transmission gate, and an off segment's gates are held at vss. Left on the LA, an off segment's floating tail would pump charge from the dummy side into the OUT cascode source at every bit once a high bias pulls that source under the high gate less Vt. The modulation DAC's cascodes are thin-oxide on their own gate bias (ncasc), set by a replica on a triode copy of a unit mirror, which keeps its compliance between 0.23 and 0.29 V at the pair's tail. Each DAC has nine units, each its own device: the always-on unit, a spare whose enable is a port (on in the bias DAC, off in the modulation DAC), and the binary 1, 2 and 4. The LA tails follow a res_high_po replica, so the stage 2 common mode tracks the output pair's Vgs. Stage 1 runs 2.5 mA a side into 250 ohm and stage 2 4.8 mA into 125 ohm, with 4.63 nH and 2.14 nH metal5 spirals whose capacitance to substrate is part of their model. They grew from 3.50 and 1.83 nH to win back the bandwidth that the segment switches take from the LA at ss.

VDD and VDDA each carry 108 pF of cap_mim_m3_1 in series with res_high_po sections, 4.4 ohm on VDD and 2.9 ohm on VDDA at tt. Plain decoupling would form a tank near 1 GHz with each pin's 1.5 nH wire, and the dummy current, which switches on the VDDA pin every bit, would ring it. The MIM takes 54,000 um2 a supply (60 plates of 30 x 30 um), 0.108 mm2 for both. That is far more than the four drawn blocks together (42,421 um2), so the MIM is meant to sit over the blocks, clear of the spirals. The resistors are 50 segments of 5.73 x 0.5 um.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | CML data, 100 ohm differential termination to an internal VCM of about 1.25 V; AC-couple the source |
| OUT | out | VCSEL cathode; the anode goes to the board's VDDA |
| MOD[2:0] | in | Modulation current, (code + 1) mA; static CMOS levels on VDD, which also switch the output pair's segments |
| BIAS[2:0] | in | Laser bias current, (code + 2) mA; static CMOS levels on VDD |
| EQ[1:0] | in | Equaliser setting for lossy input traces, code 0 flat; static CMOS levels on VDD |
| IREF | in | 100 uA reference current into the pin |
| VDD | supply | 1.71 to 1.89 V, LA and references |
| VDDA | supply | 3.3 to 3.6 V, the VCSEL anode supply, carries the dummy load and the VCASC replica |
| VSS | supply | ground |

Settings whose bias plus modulation exceeds 12 mA are outside the guaranteed range.

## Results

The equaliser, the LA core, the output stage and the current DAC are drawn and extracted, and every whole-channel bench simulates their extracted netlists (both DAC instances share the drawn cell). The other blocks (input termination, bias_gen, the supply decoupling) are transistor-level schematics with junction areas, the runs between blocks are estimated wire loads, and the peaking inductors, bond wires, VCSEL and board traces are lumped models. Each drawn block has its own configuration, which checks DRC and LVS and judges one row on the block extracted with the others as schematics: the boost step (`signoff/ctle.toml`), the LA gain and bandwidth (`signoff/la_core.toml`), the OUT capacitance (`signoff/output_stage.toml`) and the mod DAC compliance (`signoff/current_dac.toml`). Every other figure comes from `signoff run signoff/saadrv.toml`, on four extracted blocks, with the equaliser at code 0 unless a row names another code. The figures come from one `signoff run` of each configuration in the clean-clone `.ci/run` of the output redesign. The corners are tt (1.8 V, 27 C), ss (1.71 V, 85 C, high R and C), ss_cold (1.71 V, -20 C, high R and C) and ff (1.89 V, -20 C, low R and C), with VDDA at 3.3 V (3.6 V at ff).

| Figure | Limit | tt | ss | ss_cold | ff | View |
|---|---|---|---|---|---|---|
| LA gain, pads to output-pair gates (dB) | >= 18 | 22.6 | 20.6 | 24.3 | 26.4 | channel, four extracted blocks |
| LA -3 dB bandwidth (GHz) | >= 1.5 | 5.52 | 1.70 | 2.48 | 6.25 | channel, four extracted blocks |
| Eye height at the eye centre, share of the amplitude (%) | >= 70 | 93.4 | 93.9 | 94.1 | 89.6 | channel, four extracted blocks |
| Total jitter (UI) | <= 0.25 | 0.082 | 0.143 | 0.147 | 0.049 | channel, four extracted blocks |
| Laser current rise, 20-80 % (ps) | <= 120 | 61.1 | 91.9 | 83.9 | 44.7 | channel, four extracted blocks |
| Laser current fall, 20-80 % (ps) | <= 120 | 67.8 | 103.3 | 90.3 | 48.8 | channel, four extracted blocks |
| Modulation error at 2 mA (%) | <= 10 | 0.23 | 0.32 | 0.38 | 0.19 | channel, four extracted blocks |
| Modulation error at 8 mA (%) | <= 10 | 0.06 | 0.07 | 0.27 | 0.49 | channel, four extracted blocks |
| Input noise, 10 MHz to 3 GHz, from .noise (mV rms) | <= 0.5 (stretch) | 0.148 | 0.194 | 0.138 | 0.111 | channel, four extracted blocks |
| Eye through the 12 dB trace at EQ code 3 (%), own row | >= 70 | 89.2 | 71.7 | - | - | channel, four extracted blocks |
| Total jitter through the 12 dB trace at EQ code 3 (UI), own row | <= 0.25 | 0.122 | 0.233 | - | - | channel, four extracted blocks |
| Least boost that an EQ code adds over the one below (dB), own row | >= 2 | 2.80 | 2.54 | 2.86 | 2.75 | channel, four extracted blocks |
| Eye height at 1 mA modulation, 2 mA bias (%), own row | >= 70 | 92.8 | 93.4 | 94.7 | 92.8 | channel, four extracted blocks |
| Total jitter at 1 mA modulation, 2 mA bias (UI), own row | <= 0.25 | 0.098 | 0.118 | 0.110 | 0.052 | channel, four extracted blocks |
| Amplitude at the eye centre, 6 mA on 4 mA (mA), own row | 5.7 to 6.3 | 5.891 | 6.003 | 5.929 | 5.564 | channel, four extracted blocks (missed at ff, listed) |
| Amplitude at the eye centre, 1 mA on 2 mA (mA), own row | 0.95 to 1.05 | 1.020 | 1.008 | 0.998 | 0.966 | channel, four extracted blocks |
| On-chip VDD ripple in the eye run (mV peak to peak), own row | <= 50 | 27.5 | 23.9 | 25.1 | 30.0 | channel, four extracted blocks |
| On-chip VDDA ripple in the eye run (mV peak to peak), own row | <= 50 | 35.9 | 36.6 | 33.2 | 35.7 | channel, four extracted blocks |
| OUT capacitance at 2 GHz (pF), own row | <= 0.6 | 0.470 | 0.531 | 0.463 | 0.400 | extracted output stage, DACs as schematics |
| Output-pair gate common mode (V), own row | 1.15 to 1.30 | 1.240 | 1.211 | 1.212 | 1.265 | channel, four extracted blocks |
| Lowest tail in the eye run, against vss (V), own row | >= 0.35 | 0.329 | 0.289 | 0.283 | 0.386 | channel, four extracted blocks (missed, listed) |
| Mod DAC compliance at 6 mA (V), own row | <= 0.30 | 0.259 | 0.292 | 0.238 | 0.235 | extracted DAC, bias_gen as schematic |
| Off-side pair drain (V), own row | <= 1.3 | 0.998 | 1.136 | 0.996 | 0.890 | channel, four extracted blocks |
| Model gain from a 10 mVpp step (dB), own row | >= 18 | 22.57 | 20.55 | 24.24 | 26.35 | model |
| Model rise against the transistors (%) | <= 15 at tt | 2.7 | - | - | - | model and channel |

The LA rows are taken from the pads to the output-pair gates, so they include the termination and the equaliser, at 6 mA modulation and EQ code 0. They are stricter than the specification's LA, which is stage 1 and stage 2. Each segment that MOD turns on adds its switches to the LA's load. From the pads the bandwidth at ss falls below 1.5 GHz at 8 mA, and the gain falls below 18 dB at 85 C and 1.71 V with low resistors and capacitors, at ss and at ff.

The LA rows hold in `signoff/la_core.toml` too, with the equaliser and the output stage as their schematics: 22.6, 20.6, 24.4 and 26.4 dB and 5.96, 1.81, 3.39 and 6.49 GHz. The boost step on the extracted equaliser alone (`signoff/ctle.toml`) is at least 2.51 dB, at ss.

At tt only: input-referred offset sigma 2.05 mV at code 0 and 4.04 mV at code 3 over 50 fixed-seed mismatch samples with every extracted finger drawn on its own (limit 5 mV at both, the code 3 row own), VDD power 26.4 mW at 8 mA modulation (limit 30 mW, the project's budget 27 mW with the equaliser), anode power 40.7 mW (reported), rise and fall 6.7 ps apart (own row, at most 10 ps), the modulation error at most 1.15 % at 2 mA and 1.10 % at 8 mA over 20 mismatch samples with every drawn DAC finger on its own (own rows, 10 % in every sample), and at 5.12 Gb/s an eye height of 91.6 % with 0.219 UI of total jitter (stretch). The model's rise is compared with the transistors at tt alone (`model_rise`), so the `model` bench runs at tt only.

### Equaliser

The boost is the gain at 1.28 GHz over the gain at 10 MHz, from the pads to the output-pair gates, on four extracted blocks (the `boost` bench of `signoff run signoff/saadrv.toml`). It includes the LA's own roll-off, which is why code 0 reads below 0 dB at the slow corners.

| EQ code | Boost tt (dB) | Boost ss (dB) | Boost ss_cold (dB) | Boost ff (dB) | DC gain tt (dB) | DC gain ss (dB) |
|---|---|---|---|---|---|---|
| 0 | -1.27 | -2.28 | -1.97 | -0.27 | 22.6 | 20.6 |
| 1 | 2.20 | 1.76 | 2.23 | 2.48 | 15.6 | 14.1 |
| 2 | 5.00 | 4.30 | 5.09 | 5.40 | 14.5 | 13.1 |
| 3 | 7.99 | 6.86 | 7.95 | 9.00 | 12.6 | 11.3 |

Through the 12 dB trace at code 3 the eye is 89.2 % open with 0.122 UI of jitter at tt and 71.7 % with 0.233 UI at ss, where the laser edges slow to 131 and 179 ps, because the LA no longer limits fully on 200 mVpp less 12 dB of loss. Before the output redesign the same run read 80.2 % and 0.223 UI at ss: the segment switches' slower edges took most of that margin. `make traces` holds the eye through both traces at every corner and runs every code through each trace at tt. It has not run on the redesigned output, and its figures in doc/design_review.rst (section Board traces) are from the four-block channel before it.

![Laser current eye at tt](doc/eye_tt.png) The eye benches run PRBS7 at 6 mA modulation and 4 mA bias from a source of 400 mV differential EMF behind 50 ohm a side, which puts 203.5 mVpp at the pads at tt (219.0 at ss, 216.2 at ss_cold, 187.3 at ff, as the termination follows the resistor corner). Jitter adds 14.07 times the RJ estimated from `.noise` to the measured DJ, because ngspice devices are silent in a transient. The one and zero levels are the means over the central 20 % of the eye, half a UI from the mean crossing, and the eye height is the opening at that centre. The laser current rings at about 4 GHz after each edge, and levels taken at the phase of widest opening sat on that ringing (design failures, Model edges against the transistors).

### Modulation at the eye centre

The amplitude at the eye centre is the difference of the one and zero level means, and the own rows `amplitude_1ma` and `amplitude_6ma` hold it within 5 % of the setting. The table gives it in mA with its signed error against the setting in %, on four extracted blocks.

| Setting, modulation on bias | tt | ss | ss_cold | ff | Run |
|---|---|---|---|---|---|
| 1 on 2 mA | 1.020 (+2.0) | 1.008 (+0.8) | 0.998 (-0.2) | 0.966 (-3.4) | `eye_1ma`, `signoff run signoff/saadrv.toml` |
| 6 on 4 mA | 5.89 (-1.8) | 6.00 (+0.0) | 5.93 (-1.2) | 5.56 (-7.3) | `eye`, `signoff run signoff/saadrv.toml` |
| 8 on 4 mA | 7.70 (-3.8) | 7.77 (-2.8) | 7.78 (-2.8) | 7.37 (-7.9) | `eye_8ma_4ma`, `make range` |

The segmented pair took the mod DAC's capacitance off the on tails, which had cost 11 to 16 % at 1 mA, and the segment switches stopped the charge that off segments pumped at each bit. At 6 and 8 mA at ff the amplitude stays 7 to 8 % short, as in the architecture's limit case with no DAC on the tail at all (5.56 mA at 6 mA): the cathode loop (bond wires, OUT and the VCSEL) rings with its trough near the eye centre. A damper at OUT would cure it but put 0.61 to 0.65 pF on OUT, over the 0.6 pF of `out_capacitance`, so `amplitude_6ma` at ff and the 8 mA figure at ff are listed in `signoff/pending` (doc/failures.md, Laser loop ringing at the eye centre; doc/design_review.rst, section Output redesign).

The switches slow the edges: at 6 mA the laser current rises and falls in 61.1 and 67.8 ps at tt and 91.9 and 103.3 ps at ss, against 49.3 and 54.7 ps and 56.6 and 66.2 ps for the segments alone, and the jitter at ss is 0.143 UI. Their sizes differ by side, which keeps the rise and fall 6.7 ps apart at tt.

### Transfer over all settings

The figures in this section and the next come from `make transfer` and `make range` on the redesigned output, run by `make datasheet` (and `make transfer CORNER=ss`) in the clean clone of the sign-off run.

`make transfer CORNER=tt` holds the input at +100 mV and then at -100 mV DC at the pads for each of the 64 MOD and BIAS codes, on the whole channel with the four extracted blocks, and writes the settled laser currents to build/transfer/CORNER/transfer.csv. The modulation is the difference of the two currents and the bias is the current with the input low, and both errors are signed against the setting. The OUT cascode's margin is its Vds less its Vdsat with the input high, where the cascode carries bias plus modulation. Extraction renumbers the drawn fingers, so both are read from the BSIM4 operating point of a copy of the cascode that the deck sets to the drawn cascode's terminal voltages (on the schematic the copy agrees with the device to 3 uV). That Vds is the intrinsic device's, 1 to 5 mV below the terminal voltage at tt, and the strips' own drop (3.6 mV at 12 mA, worked from the drawn metal) is not in it. A run takes about three minutes a corner outside CI, and it fails at an operating point that did not converge or that came from ngspice's transient fallback.

| Figure, `make transfer` | tt | ss |
|---|---|---|
| Worst modulation error, guaranteed settings (%) | 0.36 (MOD 0, BIAS 0) | 0.45 (MOD 0, BIAS 0) |
| Worst bias error, guaranteed settings (%) | 0.89 (MOD 7, BIAS 0) | 1.43 (MOD 7, BIAS 0) |
| Lowest cascode margin, guaranteed settings (V) | 0.229 (MOD 2, BIAS 7) | 0.111 (MOD 2, BIAS 7) |
| Lowest cascode margin, outside the range (V) | 0.050 (MOD 7, BIAS 7) | -0.046 (MOD 7, BIAS 7) |

The margin depends almost only on the total current, and inside the range it is smallest at 12 mA, where at ss it is 4 mV under the schematic's 0.115 V. The DAC units run about 1 % high against the bias_gen reference, which sets the worst bias error (design failures, Drawn DAC units against the reference). Outside the range at ss, the cascode leaves saturation from 16 mA of total current, and at 8 + 9 mA the modulation is 4.5 % short.

### The range of settings

`make range` runs the eye at the other ends of the guaranteed range (8 + 4, 3 + 9 and 1 + 9 mA of modulation and bias) at the four corners, outside CI, and holds each to the specification's 70 % and 0.25 UI, to 120 ps edges, to the 0.35 V tail and, at 8 + 4 mA, to the amplitude within 5 %. On the redesigned output every setting is open at every corner, from 87.0 to 95.9 % with at most 0.151 UI of jitter and edges of at most 102.2 ps (99.1 and 102.2 ps at 8 + 4 mA at ss). The tail dips under 0.35 V at every setting at tt, ss and ss_cold (0.276 V at 8 + 4 mA at ss_cold), and the 8 mA amplitude is 7.37 mA at ff, both listed in `signoff/pending`. VDDA ripples by at most 48.6 mV. The whole table is in doc/design_review.rst (section Output redesign).

The tail of the output pair still dips below its own 0.35 V bar at the gate crossings at tt, ss and ss_cold (doc/failures.md, Tail dip at the gate crossings). `signoff/pending` lists each open item. The crossings of the specification's ranges are recorded in the design review, section Crossings. These figures are from the circuit before the equaliser and the output redesign. On the current circuit the gain from the pads is below 18 dB at 85 C and 1.71 V with low resistors and capacitors, at ss and at ff, and the other benches have not been run at the crossings.

## Layout

Four blocks are drawn, each by one Magic script in `layout/` that places the kit's generated devices at explicit coordinates (the drawing procs they share are in `layout/draw.tcl`). The pictures show the conductors only and are written by `layout/plot.py` from `make plots`. Sizes and wiring come from the clean-clone sign-off run of each block's configuration.

| Block | Size (um) | Area (um2) | Extracted wiring (fF) | Devices after extraction |
|---|---|---|---|---|
| ctle | 191.2 x 87.3 | 16693 | 1393 | 256 |
| la_core | 78.5 x 55.0 | 4318 | 471 | one a finger |
| output_stage | 62.3 x 58.7 | 3658 | 548 | 137 |
| current_dac | 110.6 x 163.0 | 18026 | 2073 | 94 |

![Equaliser layout](doc/ctle_layout.png)

`layout/ctle.tcl` mirrors the p side about the block's centre line. At each edge a column of three MIM units (each two 20 x 25 um plates, 2 pF a side) hangs on the metal4 trunk of sp or sn, with each unit's switch beside it. The core runs from the top: the loads (ten segments a side in two rows of five, mirrored about the centre line, with a dummy column at each end), the input pair as one ABBAABBA row of six-finger groups with dummies at the ends, the degeneration row (the short switches at its ends, then rb, ra and r3, each side mirrored, the arm switches on the centre line), and the tails as ABBA over BAAB. The bit inverters and the common-mode resistors share the foot, where the pins are. Each capacitor unit's top plate sits over its bottom plate on metal4, which the extraction counts as about 96 fF a unit more than the MIM itself (5 %).

![LA core layout](doc/la_core_layout.png)

`layout/la_core.tcl` puts the two tails along the bottom over the vss and nbias straps, the stage 1 pair at the input side as a two-row common-centroid array (ABBA over BAAB, seven fingers a group, dummies at the row ends) in its own guard ring, the stage 2 pair interdigitated toward the output side in a second ring, and R1 (interdigitated with end dummies), R2 and Rcm along the top under the spiral ports. The extracted stage 1 drains carry 53 to 55 fF each.

![Output stage layout](doc/output_stage_layout.png)

`layout/output_stage.tcl` puts the steering pair along the bottom as one row of four segments on their own diffusions (1, 1, 2 and 4 ABBA blocks of 5 um fingers, dummies on their own diffusion at the row ends), each with its own tail strap and a nested metal3 track to its pin, both g5v0d10v5 cascodes in one ring above it, and the dummy load (two 5.73 x 3.15 um res_high_po segments in parallel) over the dummy cascode, with the hold mirror at the left. The segment switches sit in their own ring at the left of the pair, the A side's transmission gates in a row above a channel of bit lines and the B side's below it, with one n-well for the p devices, and their outputs run to the segments on nested metal2 tracks. Every cascode strip has metal1 and metal2 over its whole 20 um and 55 mcon, and OUT leaves on 3 um of metal3. Worked from the drawn metal, the drain side drops 3.6 mV from the far finger to the OUT port at 12 mA (5.1 mV at 17 mA), which the cascode's margin loses, and each tail's far source strip sits 3.7 to 7.4 mV above its pin.

![Current DAC layout](doc/current_dac_layout.png)

`layout/current_dac.tcl` puts the nine unit mirrors (6 fingers of 60 um each) in one row between end dummies, with every binary group on the row centre (the 4 on columns 0, 2, 6 and 8, the 2 on 1 and 7, the 1 on 4, the always-on and spare units on 3 and 5), each unit cascode (2 fingers of 84 um) above its mirror in the same order, and the switches at the left. A metal3 plate over the mirrors, fed at its centre, is the source bus: at 9 mA the worst unit sits 0.48 mV above the pin, against the 1 mV that keeps every unit within about 1.3 % (worked from the drawn metal beside the bus in the script). Each group has its own output: the single units' risers run straight to their pins, and the 2 and 4 mA groups' risers end on their own metal4 lines (2.0 and 2.5 um), whose drains sit within 2.1 mV of their pins.

## Model

`model/saadrv_model.sv` is a timed real-number model of the channel from the pads to the laser current, for Icarus Verilog, integrated at a fixed 1 ps step:

- LA: the pad voltage through H(s) = (1 + s/wz) / (1 + s/(Q wp) + s^2/wp^2), limited to la_swing_v x tanh(la_gain x v / la_swing_v), then slewed at la_slew onto the output-pair gates.
- Output stage: mod_a x (1 + tanh(v_gate / switch_scale_v)) / 2, slewed at rise_slew while the laser turns on and fall_slew while it turns off, plus bias_a.
- Cathode loop (bond wires, OUT and junction capacitance, 50 ohm): wl^2 / (s^2 + 2 loop_zeta wl s + wl^2).

Every parameter comes from block simulations at the corner being judged:

| Parameter | Block simulation | Fit |
|---|---|---|
| la_gain, la_pole_hz, la_q, la_zero_hz | LA ac, pads to gates with the output stage as the load (the `ac` deck, `benches/ac.sp`) | gain at 10 MHz, then least squares on the magnitude in dB down to 10 dB below it |
| la_swing_v, la_slew, pad_vpp, pad_ramp_ps | LA step, 200 mVpp at the pads, one rise and one fall (`benches/model/la_step.sp`) | settled swing; the slew that gives the measured 20-80 % edge; amplitude and edge at the pads, which the testbench drives |
| mod_a, bias_a, switch_scale_v | output stage with its DACs, bond wires and VCSEL, gates swept in DC (`benches/model/output_step.sp`) | laser current at +/-la_swing_v, and the tanh scale of the steering law |
| rise_slew, fall_slew, loop_hz, loop_zeta | the same block, gates ramped with the LA's own 20-80 % edge | least squares over the whole step, each slew matching its measured edge |

`model/tb_saadrv_model.sv` drives bits from a file (or a small step) at the pads and writes the laser current, the pad voltage and the gate voltage. It stops with an error on a missing, unknown or unparsed parameter, and on any output that is not finite.

The bench `model` in `signoff/saadrv.toml` (`python3 -m model.bench`) runs the `ac` deck and the two decks in `benches/model` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so they simulate the four extracted blocks, fits the parameters, and runs the model on the eye deck's PRBS7. It then runs the eye deck itself on the transistors, and both records are measured by `eye.measure`. It runs at tt, where `model_rise` holds it. The bench `model_gain` (`python3 -m model.gain`) runs the same block simulations and fits and then only the model's response to a 10 mVpp differential step, at every corner, so the stage 2 half-load fault aimed at its row reruns no transistor eye. Where neither edge of the output stage step rings cleanly enough for a log-decrement guess of the cathode loop, the fit starts from the loop of the bench's own elements (3.9 GHz, damping 0.34).

`signoff run signoff/saadrv.toml` gives, at tt, a model rise of 59.5 ps against 61.1 ps on the transistors (2.7 %, `model_rise`), a fall of 76.1 ps against 67.8 ps (12.2 %), an eye of 97.8 against 93.4 %, and an amplitude at the eye centre of 5.96 against 5.89 mA. The output stage step that the model fits runs on the extracted output stage with its segment switches. After the output stage and DAC were drawn with the cascode source filter the rise was 11.2 % apart, and with the filter gone and the segmented pair in place it is within 5 % again. The model's gain from the 10 mVpp step is 22.57, 20.55, 24.24 and 26.35 dB at tt, ss, ss_cold and ff (`model_gain`), against 22.61, 20.57, 24.30 and 26.42 dB from `ac` on the extracted blocks.

The model holds the edges, the gain and the ringing, but its eye is more open than the transistors'. It has no pattern memory beyond its own filters, and the transistors have the tail dip at the gate crossings and slow bias nodes, the likely causes, though no run has isolated them. The model is meant for edges, gain and long records, not for eye closure.

`make model CORNER=ss` runs the bench at one corner and keeps its parameters in build/model/CORNER. `make longeye CORNER=tt` then runs a PRBS15 (32767 bits) on the model at that corner's parameters and writes the record, its figures and an eye plot to build/longeye/CORNER. At tt the PRBS15 eye on the model is 97.8 % open with 20.5 ps of DJ and 59.5 and 76.1 ps edges, and at ss 98.7 % with 40.1 ps, 72.7 and 107.3 ps (`make longeye CORNER=tt` and `CORNER=ss`, run by `make datasheet` in the clean clone of the sign-off run, on block fits of the four extracted blocks). An opening can read above 100 % where the opening at the eye centre exceeds the difference of the level means over the central 20 %, because the levels still move across that window. A run takes about four minutes, most of it in Icarus.

## Datasheet

`doc/datasheet.md` is generated by `make datasheet` (`doc/datasheet.py`) from the last `signoff run` of every configuration, which `make check` leaves in build/signoff, together with `make transfer` at tt, `make range` and `make longeye` at tt and ss. It is committed as generated, with its plots in doc/. The committed copy comes from a clean-clone `.ci/run` after the output redesign, then `make datasheet` in the same clone, whose figures were those of the output redesign's run, row for row.

## Use

On a fresh clone, with the tools below on the machine, two commands do all the set-up:

```
make tb          # installs the Python packages in requirements.txt, draws every block that the channel
                 # simulates, then runs the whole channel at tt with PRBS7 into the VCSEL model;
                 # the record is left in build/tb/tt
make check       # pytest, then signoff run on each configuration in signoff/
```

Each target that simulates a drawn block builds that block's GDS first, from `layout/CELL.tcl`, when it is missing or older than its script, and each target that runs the measurement code installs its packages first. CI runs both in one make (`make -j6 tb check`), so the eye of `make tb`, pytest and the sign-off run of each configuration go side by side. `make datasheet` then writes doc/datasheet.md from the run that `make check` leaves, with `make transfer`, `make range` and `make longeye`.

Other targets: `make eye CORNER=ss` (eye height, jitter and edges of that corner's record), `make ac`, `make noise`, `make mc` (offset over 50 mismatch samples), `make layout` (every drawn block anew, build/layout/CELL.gds), `make drc`, `make lvs`, `make pex` (each drawn block's checks and extraction through its own configuration, then `ac` and `eye` of the channel at CORNER), `make crossings` (the crossings of the specification's ranges, outside CI; it fails while any row misses there), `make range` (the eye at the ends of the guaranteed range at the four corners, outside CI, records in build/range; it fails while any row misses there), `make traces` (the eye through both board traces at the four corners and at every EQ code, outside CI, records in build/traces; it fails while any row misses there), `make transfer CORNER=ss` (every MOD and BIAS code at that corner, outside CI), `make model CORNER=ss` and `make longeye CORNER=ss` (the model bench, and PRBS15 on the model), `make test`, `make stimulus` (regenerates the PRBS sources in `benches/stim/`) and `make plots` (the eye diagrams of the last sign-off run and the layout pictures above, which need matplotlib and KLayout's Python module in `PYTHON_EXE`).

Tools: ngspice, Magic, netgen, KLayout, Icarus Verilog, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: input_term, ctle, la_core, peaking_inductor, output_stage, current_dac, bias_gen, and the top level saadrv. `wire_loads.spice` holds the estimated loads of the runs between blocks and `supply_decap.spice` the damped decoupling, both included by the top level and by the block benches that need them |
| `benches/` | ngspice decks: ac, boost, eye, eye_1ma, eye5g, eye_trace12, eye_zero, modulation, offset, power, noise, outcap, tailcap, compliance, transfer |
| `benches/crossings/` | The configuration and the extra eye deck for `make crossings` |
| `benches/range/` | The configuration and the eye decks for `make range` |
| `benches/traces/` | The configuration, the 6 dB trace and code 3 eye decks, and the insertion loss deck for `make traces` |
| `benches/transfer/` | The configuration and the table script for `make transfer` |
| `benches/model/` | The model's block simulations besides the `ac` deck: LA step, output stage |
| `benches/load/` | Bench models: bond wire and pad, VCSEL, IREF source, the channel board, the two lossy board traces |
| `benches/stim/` | PRBS7 sources, generated by `eye.prbs` |
| `eye/` | PRBS7 and PRBS15 generator, the eye measurement run after each eye bench and on the model, and the eye plot |
| `model/` | The real-number model and its testbench, the model bench and the model gain bench, its fits, and the long eye |
| `layout/` | One Magic script a drawn block (ctle, la_core, output_stage, current_dac), the drawing procs they share (`draw.tcl`), and the scripts that draw a block's picture and read its size |
| `signoff/` | The sign-off configurations (the channel, and one for each drawn block), the locked limits and the pending list |
| `tests/` | pytest cases and the planted faults, seven patches: one to a circuit, three to layout scripts, and three to a circuit and its layout script together |
| `doc/` | The datasheet and its generator, design review with the project's budgets and the crossings, design failures, plots |
