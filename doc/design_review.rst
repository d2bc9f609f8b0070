Design review
=============

The architecture was reviewed twice, before the first transistor cut and again after it landed, by readers who worked concrete cases through the specification and the architecture. The table gives each failing case, its severity, the fix, the test or run that covers it, and where it stands now. Figures name the bench and corner, and come from ``signoff sim signoff/saadrv.toml BENCH --corner C`` or from ``signoff run`` on a configuration, unless another command is named.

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
     - ``tail_min`` and ``dac_compliance``, on one boundary
   * - Off-side pair drain
     - at most 1.3 V
     - ``off_drain``
   * - Laser current rise and fall
     - within 10 ps of each other at tt, 100 ps worst
     - ``edge_skew``
   * - OUT capacitance at 2 GHz
     - 0.6 pF
     - ``out_capacitance``
   * - Eye height, share of the amplitude
     - 85 % at tt, 75 % worst
     -
   * - Total jitter
     - 0.12 UI at tt, 0.2 UI worst
     -
   * - Modulation error at 2 and 8 mA
     - 5 % worst, and 10 % in every mismatch sample
     - ``modulation_2ma_mismatch``, ``modulation_8ma_mismatch`` (20 samples at tt)
   * - Input offset sigma
     - 3 mV
     -
   * - VDD power at 8 mA modulation
     - 20 mW at tt (stage 1 5 mA, stage 2 4.6 mA, references 1 mA)
     -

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
     - Partly met. OUT carries 0.556 pF at tt, 0.542 at ss_cold and 0.449 at ff, but 0.688 pF at ss, where the OUT cascode sits at the edge of saturation (listed). Rise and fall at ss are 55.3 and 61.9 ps (bar 110). At tt they are 54.8 and 66.3 ps, 11.5 ps apart against the 10 ps bar (listed).
   * - R3
     - With tails fixed by IREF the stage 2 common mode followed VDD and the resistor corner, the mod DAC dropped out at every crossing at the slow corners, and the LA gain at ss with low resistors fell to about 16.5 dB.
     - serious
     - The LA tails take (VDD - Vgs)/R_ref from a 3.6 kohm res_high_po into a 20/0.5 diode, so I*R follows the loads and the common mode follows Vgs.
     - ``ac`` at ss, 85 C, 1.71 V with low resistors (the ss deck that ``signoff sim`` writes, with the low resistor files swapped in, run once outside CI); ``eye`` prints ``tail_min_v``; ``compliance`` sweeps the mod DAC at each corner.
     - Gain met: 19.6 dB, 4.31 GHz and a 1.232 V gate common mode at ss with low resistors. The tail margin is missed: ``tail_min_v`` is 0.291 V at ss and 0.268 V at ss_cold, against a DAC compliance of 0.361 V and 0.294 V (listed). The eye rows still hold there (79.3 % and 79.6 %).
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
     - Met for the first two: 198.7 % and 23.8 % at ss_cold, both caught. The stage 2 load fault comes with the model (listed).
   * - C1
     - One current_dac cell with one cascode bias (VCASC, 2.0 to 2.2 V) could not keep the mod DAC's cascode saturated with its output, the pair's tail, near 0.35 V, so the mirror saw the tail.
     - serious
     - The DAC cell uses thin-oxide cascodes on their own gate bias ncasc (0.91 to 0.96 V over the corners, ``compliance`` bench) from a replica in bias_gen. The bias DAC reaches OUT through the g5v0d10v5 OUT cascode on VCASC, so each compliance is budgeted on its own.
     - ``compliance`` (mod DAC at 6 mA, where the current falls 1 % below its saturated line); ``modulation`` at every corner.
     - Fixed. Compliance is 0.329 V at tt, 0.361 at ss, 0.294 at ss_cold and 0.303 at ff. The worst modulation error is 2.29 % (8 mA, ss).
   * - C2
     - The LA gain and bandwidth rows bind the extracted core with the output-stage load at every corner, but the models configuration judges schematics, so a layout that lost bandwidth would still pass.
     - serious
     - The LA core's own analog configuration must run the ``ac`` bench on the extracted core with the peaking inductors, the termination and the output stage at all four corners, held to 18 dB and 1.5 GHz.
     - Not built yet.
     - Open: the layout and its configuration are on the pending list, and until then the two rows are judged on the schematic only.
