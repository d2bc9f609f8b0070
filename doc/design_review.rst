Design review
=============

The architecture was reviewed six times, before the first transistor cut, after it landed, once the specification was built and the architecture went beyond it, after the supplies were damped and the range opened, when the macro and the modes were planned, and once more after four blocks were drawn, by readers who worked concrete cases through the specification and the architecture. The findings of the fifth round (R24 to R30) concern the macro, TX_DISABLE and the segmented pair, and a sixth round (R31 to R39) read the four drawn blocks and the architecture's cure for the output. Findings enter the table with the work that builds them. The table gives each failing case, its severity, the fix, the test or run that covers it, and where it stands now. Figures name the bench and corner, and come from ``signoff sim signoff/saadrv.toml BENCH --corner C`` or from ``signoff run`` on a configuration, unless another command is named.

Budgets
-------

These are the project's own budgets. They are tighter than the specification's limits, so that a miss shows up as lost margin before it becomes a failed row. Where a budget is held by an own row in ``signoff/saadrv.toml`` or ``signoff/la_core.toml``, the row is named.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Budget
     - Own row
   * - LA gain, pads to the output-pair gates
     - 23 dB at tt, 19 dB at every corner and crossing
     - ``la_gain`` and ``la_bandwidth`` in ``la_core.toml`` hold the specification's 18 dB and 1.5 GHz on the extracted core
   * - LA bandwidth and peaking
     - 3 GHz at tt, 2 GHz at every corner, peaking at most 2 dB
     -
   * - Output-pair gate common mode
     - 1.15 to 1.30 V at every corner and crossing
     - ``gate_common_mode``
   * - Mod DAC tail, lowest point of the eye run
     - at least 50 mV above the mod DAC's compliance at every corner and crossing
     - ``tail_headroom`` (0.35 V) and ``mod_dac_compliance`` (0.30 V), on one boundary
   * - Off-side pair drain
     - at most 1.3 V
     - ``off_side_drain``
   * - Laser current rise and fall
     - within 10 ps of each other at tt, 100 ps worst. Missed at ss since the segment switches, 103.3 ps of fall (section Output redesign)
     - ``edge_skew``
   * - OUT capacitance at 2 GHz
     - 0.6 pF
     - ``out_capacitance``
   * - Eye height, share of the amplitude
     - 88 % at every corner, at 6 mA modulation and 4 mA bias. It was 85 % at tt and 75 % worst until the supplies were damped (R20). Missed at ss on three extracted blocks, 87.7 % (design failures, Tail capacitance of the drawn DAC), and met again with the segmented pair (89.6 % at ff the lowest)
     -
   * - Eye at 1 mA modulation and 2 mA bias
     - the specification's 70 % and 0.25 UI at every corner
     - ``eye_1ma_height``, ``eye_1ma_jitter``
   * - Amplitude at the eye centre
     - within 5 % of the setting at 1, 6 and 8 mA at every corner
     - ``amplitude_1ma``, ``amplitude_6ma``, and ``amplitude_8ma_4ma`` in ``make range``
   * - On-chip supply ripple in the eye run, VDD - VSS and VDDA - VSS
     - 50 mV peak to peak at every corner
     - ``vdd_ripple``, ``vdda_ripple``
   * - Total jitter
     - 0.12 UI at tt, 0.2 UI worst
     -
   * - Modulation error at 2 and 8 mA
     - 5 % worst, and 10 % in every mismatch sample
     - ``modulation_2ma_mismatch``, ``modulation_8ma_mismatch`` (20 samples at tt)
   * - Input offset sigma
     - 3 mV at code 0
     -
   * - CI on a clean clone
     - 30 minutes of wall time and 240 CPU-minutes on 8 cores, with every drawn block extracted. Longer runs are recorded make targets (R15)
     -
   * - VDD power at 8 mA modulation
     - 27 mW at tt (the equaliser 4.0 mA, stage 1 5.0 mA, stage 2 4.8 mA, references and the VCM divider 0.8 mA), against the specification's 30 mW (R14). It was 20 mW until the equaliser, and 13 mW until stage 1 doubled its current for a smaller spiral (R13)
     -
   * - Equaliser boost at 1.28 GHz
     - each EQ code at least 2 dB over the one below at every corner
     - ``boost_step`` in ``saadrv.toml`` and ``ctle.toml``
   * - Eye through the 12 dB board trace at EQ code 3
     - the specification's 70 % and 0.25 UI at every corner
     - ``eye_trace12_height``, ``eye_trace12_jitter`` at tt and ss; every corner in ``make traces``
   * - Input offset sigma at EQ code 3
     - the specification's 5 mV
     - ``offset_sigma_eq3`` (50 samples at tt)

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 20 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - An AC-coupled source (100 nF into 100 ohm, 10 us) never let a held DC input reach the LA, so modulation and offset read nonsense, and an eye that started on a data level kept it at the threshold.
     - serious
     - Modulation and offset benches are DC-coupled at the corner's VCM. The AC-coupled eye sources hold 0 V differential through the operating point and a 20 ns settle. Every bench prints the amplitude it delivered at the pads.
     - ``modulation`` prints ``pad_plus_mv`` and ``pad_minus_mv`` and the signed ``diff2_ma``; ``eye`` prints ``pad_mvpp``; ``eye_zero`` starts the PRBS on a zero.
     - Met. The modulation bench scales its EMF from one trial, so the pads sit at +/-100.0 mV at every corner, and I(+) - I(-) is 1.987 mA at tt and 1.989 mA at ss_cold for the 2 mA setting. ``eye`` at tt gives 200.9 mVpp at the pads. The eye height at tt is 80.28 % from a one and 80.45 % from a zero.
   * - R2
     - Cascodes sized for a 0.15 V Vdsat put 0.5 to 2.3 pF on OUT, and the cathode loop then missed the edge rows with 15 to 28 ps of rise and fall asymmetry.
     - serious
     - A 0.6 pF OUT budget sizes the g5v0d10v5 cascodes (400/0.5 um). The bias current joins the OUT cascode's source, so no second device sits on OUT and the OUT cascode never turns off.
     - ``outcap`` at every corner, held by the own row ``out_capacitance``; ``eye`` at ss for the edges.
     - Met. OUT carries 0.525 pF at tt, 0.591 at ss, 0.519 at ss_cold and 0.457 at ff, after the DAC mirrors left triode and VCASC came down to 1.90 V at tt and 2.04 V at ss (design failures, DAC mirrors in triode). VCASC now sits at 1.77 to 2.04 V over the corners, below the 2.0 to 2.2 V first planned, with every row met. Rise and fall at ss are 55.1 and 61.1 ps, and at tt they are 7.0 ps apart (own row ``edge_skew``, extracted core).
   * - R3
     - With tails fixed by IREF the stage 2 common mode followed VDD and the resistor corner, the mod DAC dropped out at every crossing at the slow corners, and the LA gain at ss with low resistors fell to about 16.5 dB.
     - serious
     - The LA tails take (VDD - Vgs)/R_ref from a 3.6 kohm res_high_po into a 20/0.5 diode, so I*R follows the loads and the common mode follows Vgs.
     - ``ac`` at ss, 85 C, 1.71 V with low resistors (the ss deck that ``signoff sim`` writes, with the low resistor files swapped in, run once outside CI); ``eye`` prints ``tail_min_v``; ``compliance`` sweeps the mod DAC at each corner.
     - Gain met: 19.3 dB, 5.10 GHz and a 1.229 V gate common mode at ss with low resistors (``make crossings``, extracted core). The tail margin is missed after three recorded attempts (design failures, Tail dip at the gate crossings): the own row ``tail_headroom`` (0.35 V) reads 0.315, 0.273, 0.252 and 0.339 V at tt, ss, ss_cold and ff, while ``mod_dac_compliance`` (0.30 V) is met with 0.259, 0.292, 0.240 and 0.236 V (listed). The one level no longer spreads, and the eye is 86.6 % at ss and 89.3 % at ss_cold.
   * - R4
     - Folding crossing times into one UI on the bit grid split a cluster that sat on the boundary, so a clean eye read 0.96 UI of DJ.
     - serious
     - Crossings are folded about their circular mean before the peak to peak is taken.
     - pytest: the same +/-10 ps crossings at phase 0, UI/2 and UI - 2 ps give 20 +/-1 ps of DJ.
     - Met.
   * - R5
     - A source value is its EMF, so a 200 mVpp EMF gave 100 mVpp at the pads and a gain against the source read 6 dB low.
     - moderate
     - Every amplitude is stated at the pads. The eye sources carry 400 mV of differential EMF. ``gain_db`` is v(outp,outn)/v(inp,inn) at the pads.
     - ``ac`` prints ``pad_mv``; ``eye`` prints ``pad_mvpp``.
     - Met. The eye's pad amplitude follows the termination corner: 200.9 mVpp at tt, 213.8 at ss, 211.7 at ss_cold, 187.6 at ff.
   * - R6
     - la_core had no node between Rcm and L2, so L2 went to VDD, Rcm carried no current and the gates sat at a 1.55 V common mode.
     - moderate
     - la_core exports cm2, and the stage 2 load runs VDD, Rcm, cm2, L2, R2, drain.
     - ``ac`` prints ``gate_cm_v``, held by the own row ``gate_common_mode`` (1.15 to 1.30 V); ``modulation`` at ff.
     - Met: 1.241 V at tt, 1.208 at ss, 1.207 at ss_cold, 1.271 at ff. The 8 mA error at ff is 1.42 %.
   * - R7
     - A half-width unit among the binary units hardly moved the rows, an absolute difference hid a polarity swap, and no fault moved a figure of the model.
     - moderate
     - The polarity swap is aimed at ``modulation_8ma`` with a signed difference, the always-on unit at half width at ``modulation_2ma``, and the stage 2 load at half value at ``la_gain`` and the model.
     - ``signoff run``'s faults check.
     - Met. ``signoff run signoff/saadrv.toml`` catches the polarity swap at ``modulation_8ma`` (199.1 % at ss_cold), the half-width always-on unit of the nine-unit DAC at ``modulation_2ma`` (25.1 % at ff), and the stage 2 load at ``la_gain`` (16.41 dB at ss) and at the model's own ``model_gain`` on its short bench (16.37 dB at ss).
   * - C1
     - One current_dac cell with one cascode bias (VCASC, 2.0 to 2.2 V) could not keep the mod DAC's cascode saturated with its output, the pair's tail, near 0.35 V, so the mirror saw the tail.
     - serious
     - The DAC cell uses thin-oxide cascodes on their own gate bias ncasc (0.91 to 0.96 V over the corners, ``compliance`` bench) from a replica in bias_gen. The bias DAC reaches OUT through the g5v0d10v5 OUT cascode on VCASC, so each compliance is budgeted on its own.
     - ``compliance`` (mod DAC at 6 mA, where the current falls 1 % below its saturated line); ``modulation`` at every corner.
     - Fixed. Compliance is 0.259 V at tt, 0.292 at ss, 0.240 at ss_cold and 0.236 at ff, with ncasc at 0.96 to 1.05 V. The worst modulation error at the four corners is 1.21 % (8 mA, ff), and 1.95 % over 20 mismatch samples at tt.
   * - C2
     - The LA gain and bandwidth rows bind the extracted core with the output-stage load at every corner, but the models configuration judges schematics, so a layout that lost bandwidth would still pass.
     - serious
     - The LA core's own analog configuration must run the ``ac`` bench on the extracted core with the peaking inductors, the termination and the output stage at all four corners, held to 18 dB and 1.5 GHz.
     - ``signoff run signoff/la_core.toml`` (kind analog): la_core alone, drawn and extracted, in the whole-channel ``ac`` deck.
     - Fixed, see R11.
   * - R8
     - The stage 2 load fault written as R2 at half length is not half the resistance, because res_high_po has a fixed head of about 59 ohm at 5.73 um. The LA loses only 1.6 to 2 dB and the fault is not caught.
     - serious
     - The fault adds a second, equal R2 segment in parallel on each side, in la_core.spice and in the layout script together, so LVS still matches.
     - One ``signoff sim ... ac --corner ss`` with the patch applied, then the faults check.
     - Met. With the patch applied LVS matches and DRC is clean on la_core, and ``ac`` reads 17.9, 16.4, 18.9 and 20.7 dB at tt, ss, ss_cold and ff. The faults check of ``signoff run signoff/saadrv.toml`` catches both entries, ``la_gain`` at 16.41 dB and ``model_gain`` at 16.37 dB, both at ss.
   * - R9
     - A model gain that is only the fitted number from the ac block simulation is a transistor figure relabelled, and the stage 2 load fault halves gain and swing together, so the model's laser current hardly moves.
     - moderate
     - The model bench prints ``gain_db`` from the model's own response in Icarus to a 10 mVpp differential step, and an own row holds it.
     - The stage 2 load fault fails the own row on the model's gain at ss.
     - Met. The own row ``model_gain`` (18 dB, every corner) reads 22.97, 21.74, 24.20 and 25.20 dB at tt, ss, ss_cold and ff, against 23.01, 21.77, 24.26 and 25.24 dB from ``ac`` on the extracted core. The row now reads the short bench ``model_gain`` (R15). With the stage 2 load at half value (``signoff sim signoff/saadrv.toml model_gain`` on a patched copy) the fit gives 6.6 V/V at ss and the model's step 17.85 dB at tt and 16.37 dB at ss, so the fault fails the row, and the faults check of ``signoff run`` catches it.
   * - R10
     - A short repeating record cannot be measured by the eye measurement, and a second rise routine would compare the model after 2-bit runs with a row defined after 3-bit runs.
     - moderate
     - The model and the transistor record both run the eye deck's PRBS7 and are both measured by ``eye.measure``.
     - ``model`` at tt prints ``rise_error_pct`` from two ``eye.measure`` results.
     - Met. Both records are measured by ``eye.measure`` on the same PRBS7, and ``model_rise`` reads 4.7 % at tt (56.7 ps against 54.1 ps) with the damped supplies and the cascode source filter. Since the gain row moved to ``model_gain``, the bench runs at tt alone. Before, its rise errors were 3.6 % at tt, 0.6 % at ss, 3.9 % at ss_cold and 6.8 % at ff.
   * - R11
     - signoff labels a row "on the schematic" whenever any cell of its bench is undrawn, so the LA rows in the models configuration can never read as extracted.
     - moderate
     - ``signoff/la_core.toml`` lists la_core alone with its layout and runs the whole-channel ``ac`` deck, the other blocks as plain subcircuits, with own rows ``la_gain`` (18 dB) and ``la_bandwidth`` (1.5 GHz) at tt, ss, ss_cold and ff.
     - ``signoff run signoff/la_core.toml``
     - Met on the extracted core: 23.0, 21.8, 24.3 and 25.2 dB, and 4.36, 2.24, 2.44 and 5.19 GHz at tt, ss, ss_cold and ff. DRC and LVS pass, and the crossed-finger fault is caught by LVS.
   * - R12
     - la_core.spice held the estimated loads of runs outside the core, so they would vanish from every bench once the extracted core replaced the schematic.
     - moderate
     - The estimates for the output-pair gates, the spiral ends and cm2 moved to saadrv.spice. la_core lost its own estimates (the stage 1 drains) once it was drawn.
     - ``ac`` at ss before and after the move.
     - Met. The move keeps each capacitor on the same node, so ``ac`` at ss read 22.00 dB and 2.173 GHz both before and after it (first-cut LA). The extracted stage 1 drains carry 53 to 55 fF each, where the schematic estimate was 10 fF.
   * - R13
     - The spiral model had no capacitance to substrate, so a 14 nH metal5 spiral of several hundred fF would resonate inside the LA's band.
     - moderate
     - peaking_inductor is a pi model with a substrate port. Its inductance comes from the modified Wheeler formula and its capacitance to substrate from the footprint, both stated in the instance, with the kit's metal5 area (6.32 aF/um2) and fringe (38.85 aF/um) capacitance. The trace width keeps the DC resistance under the Q = 8 series resistance.
     - ``ac`` and ``eye`` at every corner with the new model.
     - Met after a re-size. The 14 nH spiral (0.81 pF) resonated near 2 GHz and peaked the response by 3.0 dB at ff, so stage 1 now runs 2.5 mA a side into 250 ohm with a 3.5 nH spiral, and stage 2 has a 1.83 nH spiral (design failures, Stage 1 spiral resonating in band). On the extracted core ``ac`` gives 4.36, 2.24, 2.44 and 5.19 GHz and ``eye`` 88.4, 84.6, 78.5 and 88.1 % at tt, ss, ss_cold and ff, with the opening taken at the eye centre (95.0, 86.6, 89.3 and 91.4 % at the widest opening, as it was measured before).
   * - R14
     - A CTLE ahead of stage 1 drives its 0.8 pF a side, so a gain row at every code would fail by design at the top code, the offset through the degenerated DC gain grows toward 4 mV, and a CTLE strong enough for 18 dB at code 3 would put VDD power near 30 mW.
     - serious
     - The gain and bandwidth rows hold at code 0. The CTLE current is set from the code-0 gain, VDD power (27 mW at tt and 8 mA) and the offset together, and the offset at code 3 gets its own row. The CTLE (``spice/ctle.spice``) runs 2 mA a side, the most that the power budget leaves, into 45 ohm loads under 1.5 nH spirals, and its degeneration is set by EQ[1:0] (117, 145 and 200 ohm with one, two and three 1 pF units at codes 1 to 3, the sources shorted at code 0).
     - ``power`` at tt with the CTLE, ``ac`` at ss at code 0, ``offset`` over 50 samples at code 3.
     - Met. ``power`` at tt with the first-cut CTLE read 26.5 mW before any sizing, and 26.4 mW in the sign-off run on four extracted blocks. ``ac`` at code 0 reads 22.5, 20.5, 24.2 and 26.3 dB and 5.02, 2.05, 2.23 and 6.02 GHz at tt, ss, ss_cold and ff. The offset sigma over 50 samples at tt is 2.05 mV at code 0 (1.02 mV before the CTLE) and 4.05 mV at code 3 (``offset_sigma_eq3``, 5 mV). The first cut failed three ways on the way there, each recorded in design failures: plain 62 ohm loads left 1.37 GHz at ss (Equaliser pole on the LA input), one 11 um2 load resistor a side gave 17 mV of offset at code 3 on one sample (Equaliser load mismatch), and 2.8 dB of gain at code 0 took the 1 mA eye at ss_cold from 71 to 63 % (1 mA eye with the equaliser's gain). The code 3 offset is near its bar because the LA's own offset (1.0 mV) is referred through the CTLE's DC gain at code 3, which the 1 mA eye holds near -10 dB.
   * - R15
     - CI took 101 CPU-minutes and 27 minutes on 8 cores, of which the model bench and its fault reruns took about 43 CPU-minutes, because the stage 2 half-load fault reran a whole transistor eye at every corner. Drawing the DAC and the output stage multiplies the device count of every whole-channel run.
     - serious
     - The model's own gain moved to a short command bench, ``model_gain``, which runs the block fits and the model's 10 mVpp step and no transistor eye, and the stage 2 half-load model fault reruns only that bench. The ``model`` bench now runs at tt alone, where ``model_rise`` holds it. The drawn DAC units have few long fingers (mirrors 6 of 60 um, cascodes 2 of 84 um), so the extracted DAC has 94 devices and the output stage 90. The model's block fits run the LA ac beside the LA step, which stops 1 ns after its last edge, and CI runs pytest and ``make tb`` beside the sign-off runs.
     - A clean-clone ``.ci/run``, its time recorded per bench.
     - Met with three extracted blocks. A clean-clone ``.ci/run`` with an empty HOME took 24 minutes 3 seconds on 8 cores (``make -j6 tb check``). In that run the channel's spec check took 1022 s and its faults check 398 s, pytest 234 s and the drawn blocks' own configurations 13 to 69 s, all beside each other. Timed from the files of each run folder of the spec check, ``eye`` took 33.9 minutes at four corners, ``eye_1ma`` 23.8, the 50 offset samples 21.7, ``model_gain`` 16.2, ``model`` 10.7 at tt and the 24 ``modulation`` runs 5.1, about 122 minutes in all. The first clean-clone run on three extracted blocks took 32 minutes: ``make tb`` and pytest ran ahead of the sign-off runs, the configurations one after another, and the faults check took 614 s, because the stage 2 half-load model fault reruns ``model_gain`` at every corner, two corners at a time, and each corner ran the LA ac, a 12 ns LA step and the output step in turn. The LA step now stops 1 ns after its last edge and runs beside the LA ac (the same fitted parameters at tt), the offset sweeps are shorter (the same offsets on the first two samples), and ``make tb``, pytest and the four configurations run side by side. All three clean-clone runs gave the same figures, row for row. With the equaliser drawn (four extracted blocks, 256 more devices, among them 208 thin nfet fingers) and the trace eyes and the code 3 offset in CI, a clean-clone ``.ci/run`` no longer fits. Its channel spec check took 2214 s (36.9 minutes) on 8 cores, and the run had used 273 CPU-minutes when it was stopped in the channel's faults check, with ``make traces`` running beside it from its 30th minute (that run's offset rows were not measured, because the fine sweep lost its last point, design failures, Bench faults). A second ``signoff run signoff/saadrv.toml`` in the same clone, after the fix and beside ``make traces`` on a machine loaded about three times over, measured both offset rows on all 50 samples (2.05 and 4.05 mV) but lost the eye at tt and at one more corner to the 40-minute time-out of the eye bench, which now allows 60 minutes. Missed, and listed in ``signoff/pending`` as ``ci_wall_time``. The equaliser's fingers are the first place to cut: its 48 pair, 64 tail, 32 short and 48 capacitor-switch fingers could be a quarter as many, longer ones, as the DAC units were (R15 above).
   * - R16
     - A unit mirror at Vov near 0.15 V loses about 1.3 % of its current per mV of source drop, so a thin metal1 source bus tapped at one end would leave the far units about 27 % low, and capacitance-only extraction would hide it.
     - serious
     - A centre-tapped metal3 or metal4 source bus with at most 1 mV of drop at full current, its resistance worked from the drawn geometry with the kit's sheet resistances.
     - The bus resistance and the worst unit's drop beside the bus in the layout script; ``modulation`` at every corner on the extracted DAC.
     - Met. The source bus is a metal3 plate of 88.6 x 60 um over the mirror row, fed at its centre by a 20 x 7.6 um strap (0.017 ohm). At 9 mA the worst point of the plate sits 0.45 mV above the pin, the unit means 0.37 to 0.43 mV, and the worst unit 0.48 mV with its vias and contacts, worked from the drawn metal at 47 mohm/sq and written beside the bus in ``layout/current_dac.tcl``. The out line drops at most 1.20 mV to the farthest drain. ``modulation`` on three extracted blocks reads 0.40, 0.63, 0.63 and 0.06 % at 2 mA and 0.19, 0.49, 0.13 and 0.56 % at 8 mA at tt, ss, ss_cold and ff. The units now run about 1 % high against the bias_gen reference, whose fingers are a fifth as wide (design failures, Drawn DAC units against the reference).
   * - R17
     - The OUT cascode's 20 fingers share 10 drain strips, so a strip carries up to 1.7 mA, more than three mcon carry, and a 20 um strip of local interconnect drops 0.15 to 0.58 V.
     - serious
     - At least five mcon per shared strip, and metal1 over the full length of every source and drain strip of the high-current devices, counted in the OUT capacitance budget.
     - The strip resistance from the drawn metal, ``make transfer`` at ss on the extracted output stage, and ``outcap``.
     - Met. Each OUT cascode strip has 55 mcon and metal1 and metal2 over its whole 20 um, and the OUT stack 558 via1 and 63 via2 cuts. Worked from the drawn metal and written beside it in ``layout/output_stage.tcl``, the drain side drops 3.6 mV from the far finger to the OUT port at 12 mA (5.1 mV at 17 mA), against the cascode's margin. ``outcap`` on the extracted output stage reads 0.490, 0.543, 0.501 and 0.424 pF at tt, ss, ss_cold and ff (``signoff run signoff/output_stage.toml``), against 0.515, 0.569, 0.529 and 0.452 pF on the schematic with its 77 fF estimate. ``make transfer CORNER=ss`` on three extracted blocks gives a lowest cascode margin of 0.111 V at 12 mA (MOD 2, BIAS 7), against 0.115 V on the schematic, 4 mV less. Capacitance-only extraction does not see the 3.6 mV of worked strip drop, which would leave about 0.107 V. At 8 + 9 mA, outside the range, the margin is -0.042 V and the modulation 6.1 % short.
   * - R18
     - ``outcap`` built OUT from the block files without the top level, so moving the OUT-to-pad estimate into the top level would take about 23 fF out of a row with 9 fF of margin at ss. The half-width DAC fault patched a line that an instance parameter set, which a drawn DAC cannot keep.
     - moderate
     - The runs between blocks (pads, spiral ends, cm2, the output-pair gates, OUT to its pad, the tail, ibias, and the nbias, ndac, ncasc and vcasc lines) are subcircuits in ``spice/wire_loads.spice``, which ``saadrv.spice``, ``outcap`` and the model's output step include. OUT keeps 77 fF inside the output stage and 23 fF for the run to its pad (200 um of 2.5 um metal3). current_dac lost its ``base`` parameter: a spare unit with its own switch has its enable on a port, tied high in the bias DAC and low in the mod DAC, and each of the nine units is its own device. The half-width fault patches the DAC cell's always-on unit.
     - ``outcap`` at ss before and after the move; the faults check catches the DAC fault at ``modulation_2ma``.
     - Met. ``outcap`` at ss read 0.59122 pF before the move and 0.59124 pF after it (400 um cascodes, before the cascode source filter of R21), and ``ac`` at ss 21.772 dB and 2.245 GHz both times. The mod DAC's off spare unit then took 2 fF off OUT at ss (0.589 pF), through the tail. With the DAC fault patched, ``modulation`` at tt reads 24.9 % at 2 mA, so the fault is caught at ``modulation_2ma``. A spare unit whose gate was tied straight to vss stalled the LA step transient at ss_cold, so it is switched like the bits (design failures, DAC spare unit tied to vss stalled a transient). With the DAC drawn, the fault patches ``spice/current_dac.spice`` and ``layout/current_dac.tcl`` together and is built with ``make layout``, so LVS still matches and the extracted DAC carries the half-width unit. The faults check of the clean-clone sign-off run reads 24.2 to 24.6 % at 2 mA over the four corners. The output stage and its estimates: OUT lost its 77 fF estimate to the extraction and keeps the 23 fF of the run to its pad in ``spice/wire_loads.spice``.
   * - R19
     - The crossings were recorded before the eye measurement moved to the eye centre, so their eye figures were on the old definition.
     - moderate
     - The crossings are run again on the landed measurement, with the damped supplies.
     - ``make crossings``.
     - Met. ``make crossings`` ran once more (section Crossings). Every binding row holds there, ``tail_headroom`` misses at ss_lowrc as at the slow corners, and the 9 + 8 mA eye runs after a raise of gmin (design failures, Transient stall at the largest setting).
   * - R20
     - The supply pins' 1.5 nH wires and 18 pF of plain on-chip decoupling formed tanks near 0.9 GHz with a Q near 90, which the dummy current rang every bit. In the eye run VDD - VSS swung from 1.54 to 1.87 V at ss_cold and VDDA - VSS from 3.11 to 3.48 V, and the one level spread by about 1 mA.
     - serious
     - Each supply has 108 pF of cap_mim_m3_1 in series with res_high_po sections, 4.4 ohm on VDD and 2.9 ohm on VDDA at tt, against a characteristic impedance of 3.7 ohm. The eye decks print the on-chip ripple.
     - ``eye`` at every corner, with the own rows ``vdd_ripple`` and ``vdda_ripple`` (50 mV peak to peak); the eye, jitter and lowest tail before and after (table below).
     - Met. The own rows read 25.2, 23.1, 25.1 and 28.5 mV on VDD and 39.6, 40.8, 40.7 and 37.3 mV on VDDA at tt, ss, ss_cold and ff, against 328 and 375 mV at ss_cold before. The eye, jitter and lowest tail before and after are in section Supplies and range below.
   * - R21
     - Only 6 mA of modulation was run as an eye. At 1 mA with 2 mA of bias the rising edge overshot by 50 to 75 % of the step, and the eye was 57 % open with 0.53 UI of jitter at ss_cold.
     - serious
     - The mod DAC's cascode drains (about 0.75 pF) on the tail store the charge: the tail follows the higher gate through each crossing and overshoot, and the on side charges that capacitance through OUT, in pulses of up to 1.2 mA. A 1 pF MIM on the OUT cascode source filters the pulse with the cascode's 1/gm, and most at the lowest currents. The output cascodes went from 400 to 360 um to keep OUT inside 0.6 pF.
     - ``eye_1ma`` at every corner with own rows on its height and jitter; ``make range`` for the other ends of the range.
     - Met at 1 + 2 mA: ``eye_1ma`` reads 84.8, 82.8, 73.5 and 91.4 % with 0.047, 0.052, 0.019 and 0.091 UI at tt, ss, ss_cold and ff. The filter slows the rise at 1 + 9 mA to 141.1 ps at ss, over the 120 ps that ``make range`` holds, after three recorded sizes (listed, design failures, Slow rise at 1 mA on 9 mA of bias). The 6 mA eye is 92.8, 91.9, 91.6 and 92.1 %, and OUT carries 0.569 pF at ss. With the output stage and the DAC drawn, the tail carries 0.43 pF more, the filter grew to 1.27 pF, and ``eye_1ma`` reads 78.7, 77.8, 70.6 and 86.8 % with 0.046, 0.055, 0.024 and 0.121 UI (design failures, Tail capacitance of the drawn DAC).
   * - R22
     - The settled currents are within 1.4 % of every setting, but at the eye centre the amplitude reads 5.6 % under the setting at 6 mA and 16 % under it at 1 mA at ss_cold, and 12 to 18 % under it at 3 and 1 mA on 9 mA of bias. The review names the cause as the tail's charge at each crossing, recharged through the newly-on side and turned into a creep by the cascode source filter.
     - moderate
     - A segmented pair whose tail capacitance follows the setting, weighed once the output stage and DACs are drawn. No row is added until then.
     - The amplitude at the eye centre against the setting at 1, 6 and 8 mA at every corner on three extracted blocks, and the tt edges before and after drawing.
     - Met at 1 and 6 mA at tt, ss and ss_cold, open at ff (R37). Before the redesign: On three extracted blocks the amplitude at the eye centre is 0.852, 0.858, 0.824 and 0.872 mA at 1 mA (14.8, 14.2, 17.6 and 12.8 % under the setting) at tt, ss, ss_cold and ff (``eye_1ma``), 5.43, 5.39, 5.56 and 5.43 mA at 6 mA (9.5, 10.1, 7.4 and 9.4 % under, ``eye``), and 7.26, 7.15, 7.50 and 7.26 mA at 8 mA (9.3, 10.6, 6.2 and 9.3 % under, ``eye_8ma_4ma`` of ``make range``). Settled, the same settings give 1.006, 6.005 and 7.985 mA at tt (``make transfer``). The tt edges were 54.1 and 62.4 ps before the drawing and are 57.4 and 65.5 ps after it (``eye``, both from ``signoff run signoff/saadrv.toml`` on a clean clone). The segmented pair with its segment switches (R35) reads 1.020, 1.008, 0.998 and 0.966 mA at 1 mA and 5.891, 6.003, 5.929 and 5.564 mA at 6 mA at tt, ss, ss_cold and ff, so the own rows ``amplitude_1ma`` and ``amplitude_6ma`` (5 %) hold but for 6 mA at ff, which is listed. The cause that the trials found is the mod DAC's capacitance on the tail at 1 mA (R31), which the filter only hid, charge pumped by the off segments at high bias once the pair was segmented (design failures, Off segments pumping charge at high bias), and the laser loop's ringing at 6 and 8 mA (R37). The filter's creep explains the 1 mA figures only. Section Output redesign has the runs.
   * - R23
     - On a fresh clone the README's first command, ``make tb``, stopped at once: ``signoff sim`` found no ``build/layout/la_core.gds``, because ``tb`` did not build the layout that the channel configuration simulates. The same held for ``eye``, ``ac``, ``noise``, ``mc``, ``model`` and ``longeye``, and CI never ran ``make tb``.
     - serious
     - Each drawn block's GDS is a file target built from its script, which every target that simulates it depends on, and ``make tb`` installs the Python packages first (a stamp file on ``requirements.txt``). ``.ci/run`` runs ``make tb`` and ``make check`` in one make on its clean clone.
     - ``.ci/run`` on a clean clone with an empty HOME; ``make tb`` alone on a fresh clone with an empty HOME.
     - Met. ``make tb`` alone on a fresh clone with an empty HOME drew the three blocks, installed the packages and wrote build/tb/tt in 5 minutes 9 seconds (eye 89.3 % at tt). The clean-clone ``.ci/run`` runs ``make -j6 tb check``, and its ``make tb`` wrote the same record.
   * - R30
     - One current density for every segment moves the 6 mA setting to the landed 8 mA density, where the tail falls to 0.277 V at ss_cold, and removing the filter alone gives back 53.1 ps of fall at tt, not under 50 ps.
     - moderate
     - The density is chosen against the tail row and the LA's load together, at 20 um a side per mA, the landed 6 mA density, so the 8 mA setting gains width. The edge target is the unfiltered 45.5 and 53.1 ps or better.
     - ``eye`` at ss_cold for the lowest tail, ``ac`` at ss.
     - Density met: on the drawn segments without their switches the tail at 6 mA read 0.316 V against vss at ss_cold (the landed 0.315 V was read against the board ground, design failures, Tail measured against the board ground), and ``ac`` 1.885 GHz at ss. The edge target was met by the segments alone (49.3 and 54.7 ps at tt) and is missed with their switches (61.1 and 67.8 ps at tt, 91.9 and 103.3 ps at ss), which the range at high bias needs (section Output redesign).
   * - R31
     - R22's cause holds at 1 mA only, and its filter hides it. At ss_cold the 1 mA jitter with the filter out and the DAC's capacitance in is 0.58 UI, and 0.010 UI with both out; the filter costs about 10 ps an edge.
     - serious
     - The cure is split by current (R35, R37) and the filter goes.
     - ``eye`` and ``eye_1ma`` at every corner with the amplitude at the eye centre as own rows, ``make range``.
     - Met. The filter is gone, the first trial row was reproduced on the tree before any change (section Output redesign), and the own rows ``amplitude_1ma`` and ``amplitude_6ma`` hold but for 6 mA at ff (R37). A 0.4 pF filter bought 0.005 mA at 1 mA at ff and cost 5 to 10 ps an edge, and was not kept.
   * - R32
     - ``ci_wall_time`` cited a spec check taken beside ``make traces`` on a machine loaded three times over, while a clean clone with nothing else running took 20 minutes 45 seconds.
     - moderate
     - CI time is measured on a clean clone with nothing else running, and the row holds that figure or goes.
     - The final commit's clean-clone ``.ci/run``, timed.
     - Met on that host, and ``ci_wall_time`` went off the list, but it is listed again (below). The clean-clone ``.ci/run`` of the output redesign (``git clone`` of the final commit, an empty HOME, nothing else running on 8 cores) took 16 minutes 46 seconds and 103 CPU-minutes (user and system time of the whole run). In it the channel's spec check took 722 s and its faults check 264 s, pytest 122 s, and the four drawn blocks' own configurations ran beside them. A second clean-clone run, once the records were written, took 16 minutes 20 seconds and 102 CPU-minutes (spec check 712 s, faults 247 s). A clean-clone run on a slower host on 2026-12-22, with nothing else running and every figure the same, took 48 minutes 42 seconds and 317 CPU-minutes (spec check 2273 s, faults 600 s), over the budget, so ``ci_wall_time`` is listed again.
   * - R35
     - A fixed 0.4 pF budget on the tail cannot hold with the 0.30 V compliance row, which needs about 130 um of unit cascode per mA (0.65 to 1.0 pF drawn at 8 mA).
     - serious
     - A segmented pair, one segment and tail per mod DAC group, so an off group's units leave the on tails. The DAC's output devices are sized from the compliance row first.
     - ``compliance`` at ss, a tail ac bench at 1 and 8 mA, ``eye_1ma`` at ss_cold and ff without the filter, the 8 + 4 mA eye in ``make range``.
     - Met. The DAC keeps its 168 um unit cascodes (0.292 V at ss, ``signoff/current_dac.toml``), and each group has its own output line. ``tailcap`` reads 0.100 pF on the tail at 1 mA and 2.28 pF on the four tails at 8 mA at tt (section Output redesign). The 1 mA eye reads 92.8, 93.4, 94.7 and 92.8 % at tt, ss, ss_cold and ff. Segmenting exposed a fault that the fifth round's check of floating tails missed: at 9 mA of bias an off segment pumps charge from the dummy side into the OUT cascode source every bit, because that source sits under the high gate less Vt (1 + 9 mA at ss: 42.5 % eye, 327 ps rise). Each segment's gates now come through a transmission gate, with an off segment's gates held at vss (design failures, Off segments pumping charge at high bias). The switches load the LA, so the stage 1 and stage 2 spirals grew to 4.63 and 2.14 nH, and ``ac`` reads 1.698 GHz at ss on every block extracted (1.885 GHz before the switches, 2.05 GHz landed). The spirals' sites grow with them: the six take about 0.43 mm2 against 0.36 mm2, which the macro's area (R34) must absorb.
   * - R36
     - The architecture's rule for the lowest tail (gate common mode less Vgs at half the current) predicts 0.33 to 0.37 V where the transistors give about 0.24 V at 8 + 4 mA at ss_cold once the capacitance goes; the named levers sum to about 80 mV, short of 110 mV.
     - serious
     - The stack is worked at the full current, calibrated to the landed tails, with the body effect named; the row stays listed rather than spend the OUT capacitance or the cascode margin.
     - The worked stack against the landed figures; ``eye`` and the 8 + 4 mA eye at ss and ss_cold; ``ac`` gate common mode at ff; ``outcap`` at ss; ``make transfer CORNER=ss``.
     - Recorded, open. The stack and each lever's reach are in section Output redesign and beside the pair in ``spice/output_stage.spice``. ``tail_headroom`` stays listed after its fifth attempt with 0.329, 0.289 and 0.283 V at tt, ss and ss_cold (best 0.368, 0.321 and 0.316 V on the segments without their switches). OUT carries 0.541 pF at ss in the channel and 0.531 pF on the output stage's own configuration.
   * - R37
     - At 6 and 8 mA the limit case (no DAC on the tail, no filter) is still 3.3 to 4.1 % short at tt, ss and ss_cold and 7.4 % at ff, from the laser loop's ringing, whose trough sits near the eye centre.
     - serious
     - Damping the loop at OUT, weighed against the edges and the OUT capacitance row; the bias DAC keeps its capacitance on the OUT cascode source.
     - The limit-case table; ``eye`` at four corners and the 8 + 4 mA range eye with the amplitude at the eye centre.
     - Open at ff. A damper of 100 ohm and 0.3 pF from OUT to VDDA took the 6 mA amplitude at ff from 5.52 to 5.93 mA, but any damper that helps puts 0.606 to 0.650 pF on OUT at ss before the drawn wiring, over the 0.6 pF of ``out_capacitance`` (design failures, Laser loop ringing at the eye centre). With the segment switches the amplitude holds within 5 % at tt, ss and ss_cold, and at ff reads 5.564 mA, the limit case's 5.56 mA, listed as ``amplitude_6ma``.
   * - R38
     - The LA rows hid their MOD code; the crossings, their circuit.
     - moderate
     - Named in README, datasheet and Crossings.
     - ``ac`` at ss, ``--at modcode=5,6,7``.
     - Met: 1.70, 1.56, 1.46 GHz from the pads; 1.65 at MOD 7 from stage 1.


Supplies and range
------------------

The eye at 6 mA modulation and 4 mA bias, its total jitter and the lowest tail, before and after the supplies were damped, and with the cascode source filter and 360 um output cascodes as well. "Before" is the landed channel with 18 pF of plain decoupling a supply. "Damped" is ``eye`` with the damped banks alone, with 2.9 ohm on VDDA (at tt 4.4 ohm, the first value, which left 48 mV of VDDA ripple). "Final" is ``signoff run signoff/saadrv.toml`` on a clean clone. All three run the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Eye (%), TJ (UI), lowest tail (V)
     - tt
     - ss
     - ss_cold
     - ff
   * - Before
     - 88.4, 0.043, 0.315
     - 84.6, 0.053, 0.273
     - 78.5, 0.040, 0.252
     - 88.1, 0.049, 0.339
   * - Damped
     - 92.9, 0.036, 0.368
     - 94.8, 0.049, 0.327
     - 89.7, 0.031, 0.313
     - 89.8, 0.028, 0.419
   * - Final
     - 92.8, 0.030, 0.368
     - 91.9, 0.036, 0.332
     - 91.6, 0.029, 0.319
     - 92.1, 0.024, 0.413

The eye budget of 88 % holds at every corner. The filter costs edge speed: the rise and fall at tt went from 45.5 and 53.1 ps (damped) to 54.1 and 62.5 ps, still under the 70 ps of the next budget, and at ss they are 63.0 and 73.3 ps. The lowest tail still misses its own 0.35 V at ss and ss_cold.

``make range`` runs the eye at the other ends of the guaranteed range at the four corners, outside CI, through ``benches/range/range.toml``. That configuration takes every bench and row of ``signoff/saadrv.toml`` and adds three eye decks and rows at each setting for the eye height (70 %), jitter (0.25 UI), rise and fall (120 ps) and the lowest tail (0.35 V). One run took 20 minutes 27 seconds.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 16 14 10 14

   * - Setting, corner
     - Eye (%)
     - TJ (UI)
     - Rise, fall (ps)
     - Amplitude (mA)
     - Lowest tail (V)
     - VDD, VDDA ripple (mV)
     - Missed
   * - 8 + 4 mA, tt
     - 94.1
     - 0.018
     - 59.7, 63.6
     - 7.46
     - 0.325
     - 32.9, 51.6
     - tail
   * - 8 + 4 mA, ss
     - 92.7
     - 0.026
     - 71.9, 74.6
     - 7.38
     - 0.288
     - 29.6, 54.4
     - tail
   * - 8 + 4 mA, ss_cold
     - 94.2
     - 0.026
     - 57.2, 62.2
     - 7.65
     - 0.277
     - 32.5, 53.4
     - tail
   * - 8 + 4 mA, ff
     - 92.9
     - 0.018
     - 51.3, 54.3
     - 7.39
     - 0.372
     - 37.7, 48.3
     -
   * - 3 + 9 mA, tt
     - 90.8
     - 0.090
     - 77.8, 64.9
     - 2.65
     - 0.415
     - 13.2, 25.1
     -
   * - 3 + 9 mA, ss
     - 88.7
     - 0.065
     - 77.9, 77.9
     - 2.65
     - 0.401
     - 12.1, 24.0
     -
   * - 3 + 9 mA, ss_cold
     - 90.4
     - 0.050
     - 53.9, 63.3
     - 2.79
     - 0.395
     - 14.4, 23.0
     -
   * - 3 + 9 mA, ff
     - 90.1
     - 0.122
     - 55.5, 55.8
     - 2.59
     - 0.428
     - 15.1, 24.0
     -
   * - 1 + 9 mA, tt
     - 79.4
     - 0.243
     - 89.3, 61.9
     - 0.82
     - 0.497
     - 8.8, 12.8
     -
   * - 1 + 9 mA, ss
     - 74.9
     - 0.155
     - 141.1, 71.6
     - 0.84
     - 0.507
     - 8.9, 9.1
     - rise
   * - 1 + 9 mA, ss_cold
     - 78.2
     - 0.081
     - 42.8, 59.1
     - 0.89
     - 0.493
     - 11.4, 9.0
     -
   * - 1 + 9 mA, ff
     - 75.0
     - 0.128
     - 22.8, 52.7
     - 0.74
     - 0.488
     - 9.1, 12.8
     -

Every eye is open beyond the specification's 70 % and 0.25 UI. Four rows miss, each listed: the tail at 8 + 4 mA at tt, ss and ss_cold, the same dip as at 6 mA, and the rise at 1 + 9 mA at ss, which the cascode source filter slows (design failures, Slow rise at 1 mA on 9 mA of bias). The jitter at 1 + 9 mA at tt, 0.243 UI, is within 0.007 UI of the limit. VDDA ripples by 48 to 54 mV at 8 + 4 mA, above the 50 mV that the supply rows hold at 6 mA, because the dummy current steps by 8 mA there. The amplitude at the eye centre sits 4 to 8 % under the setting at 8 mA and up to 26 % under it at 1 mA on 9 mA at ff, while the settled currents of every guaranteed setting are within 1.4 % of their settings at ss (``make transfer CORNER=ss``). No run separated the cause of that difference.

With the output stage and the DAC drawn and the cascode source filter at 1.27 pF, ``make range`` ran once more on three extracted blocks, in about 10 minutes on 8 cores (``make datasheet`` on the clean clone of the sign-off run).

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 16 14 10 14

   * - Setting, corner
     - Eye (%)
     - TJ (UI)
     - Rise, fall (ps)
     - Amplitude (mA)
     - Lowest tail (V)
     - VDD, VDDA ripple (mV)
     - Missed
   * - 8 + 4 mA, tt
     - 90.9
     - 0.021
     - 63.1, 67.2
     - 7.26
     - 0.323
     - 31.6, 53.8
     - tail
   * - 8 + 4 mA, ss
     - 88.7
     - 0.031
     - 79.8, 82.2
     - 7.15
     - 0.284
     - 28.1, 56.3
     - tail
   * - 8 + 4 mA, ss_cold
     - 91.1
     - 0.028
     - 60.5, 65.3
     - 7.50
     - 0.273
     - 31.5, 55.6
     - tail
   * - 8 + 4 mA, ff
     - 90.7
     - 0.017
     - 53.6, 56.4
     - 7.26
     - 0.371
     - 36.8, 50.2
     -
   * - 3 + 9 mA, tt
     - 86.4
     - 0.120
     - 102.4, 64.6
     - 2.54
     - 0.416
     - 12.8, 27.1
     -
   * - 3 + 9 mA, ss
     - 83.8
     - 0.081
     - 93.4, 82.9
     - 2.55
     - 0.401
     - 11.7, 25.1
     -
   * - 3 + 9 mA, ss_cold
     - 86.3
     - 0.054
     - 57.6, 64.5
     - 2.73
     - 0.395
     - 14.4, 24.1
     -
   * - 3 + 9 mA, ff
     - 88.1
     - 0.161
     - 61.7, 54.6
     - 2.51
     - 0.430
     - 14.8, 26.1
     -
   * - 1 + 9 mA, tt
     - 70.5
     - 0.347
     - 138.5, 55.7
     - 0.77
     - 0.498
     - 8.8, 13.9
     - jitter, rise
   * - 1 + 9 mA, ss
     - 64.8
     - 0.198
     - 193.0, 74.3
     - 0.79
     - 0.509
     - 9.0, 8.6
     - eye, rise
   * - 1 + 9 mA, ss_cold
     - 70.6
     - 0.084
     - 47.3, 57.8
     - 0.85
     - 0.496
     - 11.6, 8.5
     -
   * - 1 + 9 mA, ff
     - 63.4
     - 0.205
     - 29.0, 48.8
     - 0.67
     - 0.488
     - 9.0, 15.2
     - eye

The 8 + 4 and 3 + 9 mA ends stay open beyond 83 %, and the tail at 8 + 4 mA misses as before. The 1 + 9 mA end now misses the eye at ss and ff (64.8 and 63.4 %), the jitter at tt (0.347 UI) and the rise at tt and ss (138.5 and 193.0 ps), where the schematic blocks gave 74.9 % or more, 0.243 UI and 141.1 ps. The filter grew to 1.27 pF for the 1 mA eye at 2 mA of bias, and the drawn bias DAC puts 0.43 pF more on the same node, because its output is the OUT cascode source. The creep through that filter is what slowed the 1 + 9 mA rise before (design failures, Slow rise at 1 mA on 9 mA of bias), and no run separated the two additions. Each miss is listed in ``signoff/pending``. VDDA ripples by 50 to 56 mV at 8 + 4 mA. The amplitude at the eye centre is 6 to 11 % under the setting at 8 mA, against 0.1 to 0.6 % for the settled modulation error at 8 mA in the sign-off run.

Output redesign
---------------

The amplitude at the eye centre fell short of the setting while the settled currents were within 1 %. Before changing anything we ran the architecture's first trial row again on the landed tree: ``eye`` and ``eye_1ma`` at ss_cold gave 89.9 % with 0.040 UI, 53.7 and 64.7 ps, 5.60 mA and a lowest tail of 0.315 V at 6 mA, and 74.6 % with 0.026 UI and 0.84 mA at 1 mA, the table's figures to the digit.

The stack at ss_cold and 8 + 4 mA was worked from the rising gate down to the DAC's vss before the pair was sized. The run is ``eye_8ma_4ma`` on a scratch copy with the segmented pair and the DAC as schematics, the gates and every tail saved, and the device figures come from an operating point of one segment.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Node
     - Voltage
     - How
   * - Rising gate, settled high and at the worst crossing
     - 1.506 and 1.336 V
     - the run; the gates' common mode averaged 1.184 V
   * - Segment Vgs at 1 mA per 20 um, source at 0.27 V
     - 1.012 V
     - body at vss; 0.967 V with the body on the source (45 mV of body effect)
   * - The same at 15, 25, 30 and 40 um per mA
     - 1.059, 0.981, 0.959 and 0.928 V
     - what the pair's width can buy, before its larger Cgs deepens the dip
   * - Lowest tail at the worst crossing, against vss
     - 0.303 V
     - 1.032 V under the rising gate, 20 mV under the static Vgs: the charge the tail takes at the crossing
   * - The same against the board ground
     - 0.274 V
     - the VSS wire moves vss by up to 52 mV
   * - Mod DAC compliance
     - 0.238 V (0.292 V at ss)
     - ``compliance``
   * - Drawn drops below the tail
     - up to 7.4 and 2.1 mV
     - the tail track and the DAC's output line, worked from the drawn metal

Each lever's reach: the gate common mode moves 8.6 mV at ss for 17 mV at ff (a longer R_ref, scratch copy), so ff reaches the row's 1.30 V first. Width buys 53 mV static from 20 to 30 um per mA but loads the LA and deepens the dip (11 to 18 mV dynamic at 180 to 240 um, design failures, Tail dip at the gate crossings). VCASC would take the OUT cascode's margin, and the body effect is 45 mV, with each isolated well's junctions on its tail. We took 20 um a side per mA for every segment, the landed 6 mA density, and spent none of the three.

The amplitude at the eye centre at 6 and 1 mA, in mA. "Landed" is the four-block sign-off run with the 1.27 pF filter, "segments" the segmented pair without the filter and without its switches, "final" with the switches. The schematic row has the output stage and DAC as schematics, the others every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Step
     - tt
     - ss
     - ss_cold
     - ff
   * - Landed
     - 5.45, 0.855
     - 5.45, 0.891
     - 5.60, 0.838
     - 5.45, 0.876
   * - Segments, schematic
     - 5.675, 0.886
     - 5.789, 0.956
     - 5.742, 0.946
     - 5.524, 0.872
   * - Segments, drawn
     - 5.588, 0.867
     - 5.746, 0.941
     - 5.715, 0.938
     - 5.468, 0.845
   * - Final
     - 5.891, 1.020
     - 6.003, 1.008
     - 5.929, 0.998
     - 5.564, 0.966

The 6 mA eye (%), total jitter (UI), and rise and fall (ps), and the 1 mA eye (%) with its jitter (UI):

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Step
     - tt
     - ss
     - ss_cold
     - ff
   * - Landed, 6 mA
     - 90.2, 0.031, 58.0 and 66.4
     - 89.2, 0.050, 72.2 and 82.5
     - 89.9, 0.040, 53.7 and 64.7
     - 90.6, 0.027, 55.0 and 56.5
   * - Segments, 6 mA
     - 91.2, 0.028, 49.3 and 54.7
     - 93.6, 0.054, 56.6 and 66.2
     - 90.5, 0.041, 44.6 and 53.7
     - 88.6, 0.023, 46.8 and 47.6
   * - Final, 6 mA
     - 93.4, 0.082, 61.1 and 67.8
     - 93.9, 0.143, 91.9 and 103.3
     - 94.1, 0.147, 83.9 and 90.3
     - 89.6, 0.049, 44.7 and 48.8
   * - Landed, 1 mA
     - 80.9, 0.043
     - 83.2, 0.078
     - 74.6, 0.026
     - 89.0, 0.120
   * - Segments, 1 mA
     - 83.4, 0.017
     - 90.6, 0.013
     - 87.9, 0.013
     - 78.9, 0.133
   * - Final, 1 mA
     - 92.8, 0.098
     - 93.4, 0.118
     - 94.7, 0.110
     - 92.8, 0.052

The segments alone brought the 6 mA edges to 49.3 and 54.7 ps at tt, but ``make range`` then read 42.5 % of eye and a 327 ps rise at 1 + 9 mA at ss, because the off segments pumped charge into the OUT cascode source at high bias (design failures, Off segments pumping charge at high bias). The segment switches cure that and bring the 1 mA amplitude within 5 % at every corner, and they cost edge speed and jitter: the 6 mA edges are 91.9 and 103.3 ps at ss against the specification's 120 ps and the project's 100 ps budget, and the total jitter 0.143 UI at ss. The switches' sizes differ by side to hold the rise and fall within the 10 ps of ``edge_skew`` (6.7 ps at tt, 10.7 ps with equal sides). Through the 12 dB trace at code 3 the eye at ss reads 71.7 % with 0.233 UI (80.2 % and 0.223 UI landed), inside its rows of 70 % and 0.25 UI with less margin, which the equaliser's top-code work has to win back (R33). Every figure in the three tables comes from ``signoff sim signoff/saadrv.toml eye`` and ``eye_1ma`` at each corner, the landed row from the four-block sign-off run.

The damper and filter trials at ff, on the segments without their switches, are in design failures (Laser loop ringing at the eye centre). ``tailcap`` prints the on tails' capacitance at 2 GHz (Im(Y)/w with every on tail driven, the gates held and OUT fixed): 0.100 pF at 1 mA and 2.28 pF at 8 mA at tt, 0.094 and 1.58 pF at ss_cold (``signoff sim signoff/saadrv.toml tailcap``). A 0.3 V dip then moves 7.6 % of the charge that 1 mA carries in a UI and 21.9 % of what 8 mA carries, against about 100 % at 1 mA for the landed single tail with its 1.2 to 1.4 pF. The segments without their switches read 0.252 pF at 1 mA. Per mA the 8 mA figure is about twice the 1 mA one, and no run separated why.

``make range`` on the redesigned output, every block extracted, in the clean clone of the sign-off run (``make datasheet``). The lowest tail is now read against the on-chip vss.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 16 14 10 14

   * - Setting, corner
     - Eye (%)
     - TJ (UI)
     - Rise, fall (ps)
     - Amplitude (mA)
     - Lowest tail (V)
     - VDD, VDDA ripple (mV)
     - Missed
   * - 8 + 4 mA, tt
     - 95.0
     - 0.074
     - 67.0, 67.6
     - 7.70
     - 0.322
     - 35.3, 47.4
     - tail
   * - 8 + 4 mA, ss
     - 95.9
     - 0.133
     - 99.1, 102.2
     - 7.77
     - 0.283
     - 30.3, 48.6
     - tail
   * - 8 + 4 mA, ss_cold
     - 94.8
     - 0.151
     - 92.7, 96.1
     - 7.78
     - 0.276
     - 32.0, 43.8
     - tail
   * - 8 + 4 mA, ff
     - 90.1
     - 0.042
     - 47.4, 48.7
     - 7.37
     - 0.370
     - 39.9, 47.7
     - amplitude
   * - 3 + 9 mA, tt
     - 94.2
     - 0.075
     - 62.6, 61.9
     - 2.87
     - 0.336
     - 14.2, 17.7
     - tail
   * - 3 + 9 mA, ss
     - 95.5
     - 0.118
     - 93.8, 94.4
     - 2.92
     - 0.298
     - 12.3, 17.8
     - tail
   * - 3 + 9 mA, ss_cold
     - 94.5
     - 0.128
     - 81.9, 78.0
     - 2.92
     - 0.294
     - 14.0, 16.4
     - tail
   * - 3 + 9 mA, ff
     - 88.8
     - 0.066
     - 45.5, 45.6
     - 2.69
     - 0.375
     - 16.1, 18.9
     - 
   * - 1 + 9 mA, tt
     - 93.5
     - 0.081
     - 53.0, 60.8
     - 0.97
     - 0.345
     - 8.1, 5.4
     - tail
   * - 1 + 9 mA, ss
     - 93.2
     - 0.108
     - 80.5, 91.9
     - 1.01
     - 0.307
     - 6.7, 5.2
     - tail
   * - 1 + 9 mA, ss_cold
     - 93.6
     - 0.109
     - 65.0, 71.0
     - 0.98
     - 0.303
     - 9.9, 5.2
     - tail
   * - 1 + 9 mA, ff
     - 87.0
     - 0.064
     - 41.0, 43.4
     - 0.90
     - 0.386
     - 10.7, 5.7
     - 

Every setting is open at every corner beyond the specification's 70 % and 0.25 UI, with edges of at most 102.2 ps against 120 ps, so the three range misses at 1 + 9 mA are off the list. Two own rows stay listed: the tail at every setting at tt, ss and ss_cold (the same dip as at 6 mA, R36), and the 8 mA amplitude at ff (7.37 mA, 7.9 % under the setting, the laser loop's ringing, R37). VDDA ripples by at most 48.6 mV at 8 + 4 mA, against 56 mV with the filter.

Board traces
------------

``make traces`` ran once, on four extracted blocks, with PRBS7 at 2.56 Gb/s, 6 mA of modulation and 4 mA of bias, and 200 mVpp from the source at each trace's input. The traces are the bench models in ``benches/load/trace.spice``, whose insertion loss the same target prints: 3.91, 6.00 and 10.32 dB at 0.64, 1.28 and 2.56 GHz through the 6 dB trace and 7.83, 12.00 and 20.64 dB through the 12 dB trace, with 2.16 and 4.31 ns of delay at 100 MHz. Each trace runs at its best code, 2 for the 6 dB trace and 3 for the 12 dB trace.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_cold
     - ff
   * - Eye through the 6 dB trace at code 2 (%)
     - 93.7
     - 93.5
     - 92.0
     - 91.1
   * - Total jitter through the 6 dB trace at code 2 (UI)
     - 0.113
     - 0.139
     - 0.149
     - 0.092
   * - Eye through the 12 dB trace at code 3 (%)
     - 93.8
     - 80.2
     - 90.2
     - 95.5
   * - Total jitter through the 12 dB trace at code 3 (UI)
     - 0.165
     - 0.223
     - 0.249
     - 0.160
   * - Laser rise and fall through the 12 dB trace (ps)
     - 99.9, 128.2
     - 131.8, 154.9
     - 84.5, 126.7
     - 72.7, 95.2

Every row holds at every corner, and the jitter through the 12 dB trace at ss_cold (0.2491 UI) is within 0.001 UI of its bar. Through that trace at the slow corners the laser edges slow past 120 ps and the amplitude at the eye centre falls to 5.15 mA at ss, because 200 mVpp less 12 dB of loss no longer drives the LA into full limiting with the equaliser's DC gain near -10 dB at code 3. The edge rows of the specification judge the channel at its pads, not through a trace, so these edges are recorded and not held.

Every EQ code through each trace at tt:

.. list-table::
   :header-rows: 1

   * - EQ code
     - 6 dB trace, eye (%)
     - 6 dB trace, jitter (UI)
     - 12 dB trace, eye (%)
     - 12 dB trace, jitter (UI)
   * - 0
     - 92.6
     - 0.242
     - not finished
     - not finished
   * - 1
     - 92.7
     - 0.154
     - not finished
     - not finished
   * - 2
     - 93.7
     - 0.113
     - not finished
     - not finished
   * - 3
     - not finished
     - not finished
     - 93.8 (from the corner run above)
     - 0.165

Five of the eight code runs did not finish: ngspice had not ended after the bench's 40 minutes, because that part of the target ran its eight decks at once on a machine that was also running the channel's sign-off run (a load near 26 on 8 cores), where a trace eye takes 13 to 14 minutes beside a few other runs. The trace benches now allow 60 minutes. Through the 6 dB trace the jitter falls from 0.242 UI at code 0 to 0.113 UI at code 2, its chosen code, while the eye height hardly moves, because the LA limits the amplitude and the trace's loss shows as crossing spread.

At code 3 with no trace, a setting error with too much boost, the eye at tt is 89.1 % open with 0.088 UI of jitter (33 ps of DJ, against 11 ps at code 0), and its rise and fall are 53.2 and 70.8 ps, so the limiting LA hides most of the overboost.

Every figure above comes from ``make traces`` (``signoff sim benches/traces/traces.toml`` with ``--corner tt,ss,ss_cold,ff``, then ``--at eqcode=0,1,2,3`` at tt, then the code 3 deck with no trace at tt, then ``benches/traces/loss.sp``), which took 81 minutes on 8 cores beside the channel's sign-off run, and ended with exit status 2 because of the five runs that did not finish.

Crossings
---------

``make crossings`` runs the shortest benches of each block at the crossings of the specification's ranges, outside CI, through ``benches/crossings/crossings.toml``. That configuration takes every bench and row of ``signoff/saadrv.toml``, with the extracted core, and adds three corners: ``ss_lowrc`` (ss, 85 C, 1.71 V, low resistors and capacitors), ``ff_hot`` (ff, 85 C, 1.71 V, high resistors and capacitors) and ``ss_cold_max`` (ss, -20 C, 1.71 V and 3.3 V, high resistors and capacitors), where ``eye_max`` runs the eye at 8 mA modulation and 9 mA bias, a setting outside the guaranteed range. The modulation rows run over their 20 mismatch samples at each crossing too. These figures are from the circuit before the equaliser and the output redesign. On the current circuit the gain from the pads is below 18 dB at 85 C and 1.71 V with low resistors and capacitors: 17.08 dB at ss_lowrc, and 17.43 dB at ff, a crossing that this configuration does not run, as its ``ff_hot`` has high resistors and capacitors (20.64 dB and 1.73 GHz there). From stage 1's input to the output-pair gates the same two crossings give 19.39 and 19.85 dB. They come from the ``ac`` bench alone, run through ``signoff sim`` on four extracted blocks, and from a copy of its deck for the stage 1 figures. No other bench has run at the crossings on the current circuit.

The figures below are from one run of ``make crossings`` on the damped supplies, the cascode source filter, the DAC with its spare unit and the ncasc replica on its triode foot. The eye is measured at the eye centre, as at the corners.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss_lowrc
     - ff_hot
     - ss_cold_max (8 + 9 mA)
   * - LA gain (dB), bandwidth (GHz)
     - 19.3, 5.11
     - 22.0, 2.44
     -
   * - Gate common mode in ``ac`` (V)
     - 1.229
     - 1.179
     -
   * - Eye height (%), total jitter (UI)
     - 90.5, 0.026
     - 94.0, 0.040
     - 96.3, 0.010
   * - Rise, fall (ps)
     - 61.0, 68.5
     - 62.7, 71.8
     - 82.3, 71.6
   * - Laser current amplitude at the eye centre (mA)
     - 5.26
     - 5.62
     - 7.37
   * - Lowest tail in the eye run (V)
     - 0.312
     - 0.360
     - 0.270
   * - On-chip VDD and VDDA ripple in the eye run (mV peak to peak)
     - 25.7, 39.7
     - 23.4, 40.5
     - 29.8, 58.7
   * - Mod DAC compliance at 6 mA (V)
     - 0.292
     - 0.288
     - 0.237
   * - Modulation error at 2 and 8 mA (%), worst of 20 mismatch samples
     - 0.53 and 4.65, 1.25 and 5.18
     - 0.64 and 1.66, 1.40 and 2.32
     -
   * - Off-side pair drain (V)
     - 0.975
     - 1.173
     -

On that circuit every binding row held at the crossings, and so did ``mod_dac_compliance`` (0.292 V at ss_lowrc, 0.301 V before the ncasc replica moved onto its foot) and the supply ripple rows. The one own row missed was ``tail_headroom`` at ss_lowrc (0.312 V), as at the slow corners. The gate common mode read 1.158 V at ff_hot in ``modulation``, where the held input tilts stage 2, inside its 1.15 to 1.30 V budget. At 8 + 9 mA, outside the guaranteed range, the eye was open with 96.3 %, its amplitude at the eye centre was 7.9 % short of 8 mA, the tail fell to 0.270 V, and VDDA rippled by 58.7 mV, over the 50 mV that the supply rows hold at 6 mA. Its first run stalled in the transient until the configuration's gmin was raised (design failures, Transient stall at the largest setting). The run took 5 minutes 16 seconds.
