# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and corner that showed them.

## LA starved by the first tail reference
The first LA tail reference (11.5 kohm into a 4/1 diode) did not fit the tail mirrors in la_core, which are 10x and 20x a 20/0.5 diode. The tails asked for far more current than the reference gave, stage 2 collapsed, and the output-pair gates sat at VDD (`modulation`, tt: gate common mode 1.80 V, both modulation errors near 100 %).
Fix: the reference branch in bias_gen was sized with the mirrors (3.6 kohm res_high_po into a 20/0.5 diode, about 230 uA at tt).

## One level following the tail at the slow corners
With the unit mirror drains near 0.2 V, the mod DAC needed about 0.3 V at its output at ss_cold. The tail reaches 0.27 V at each crossing, so the thin unit cascodes dropped into triode, and their gate and mirror capacitance (several pF) landed on the tail. The pair current then followed the tail's ringing as C dV/dt, and the one level spread from 8 to 11 mA (`eye`, ss_cold: eye height 62.8 %; ss: 65.6 %).
Fix: the ncasc replica resistor in bias_gen was cut from about 2.1 kohm to 0.9 kohm, so the mirror drains sit near 0.1 V and the cascodes stay saturated (`eye`: 80.0 % at ss_cold, 79.5 % at ss). An intermediate 1.2 kohm gave 77.0 % and 71.2 %.
Side effect, still open: the OUT capacitance at ss rose from 0.588 to 0.687 pF (`outcap`). Lowering VCASC by about 70 mV brought it to 0.603 pF but cost the ss eye 7 points (72.8 %), so that change was not kept.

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

## Stage 1 spiral resonating in band
With its capacitance to substrate estimated from a footprint that holds Q = 8 at 2 GHz (6.5 turns of 10 um metal5, 296 um across, 0.81 pF), the 14 nH stage 1 spiral resonated near 2 GHz. The LA bandwidth fell to 2.19 GHz at tt and 2.05 GHz at ss, and the response peaked by 3.0 dB at ff (`ac`, each corner, spirals as pi models, first-cut LA).
Fix: stage 1 runs 2.5 mA a side into 250 ohm (pair and tail doubled), so its spiral shrinks to 3.5 nH (3.5 turns of 18 um, 0.52 pF) and resonates near 5 GHz. Stage 2's spiral went from 2.5 to 1.83 nH, because 2.5 nH with its own substrate capacitance peaked the response by 2.2 dB at ff. The LA then gave 23.0 dB and 5.0 GHz at tt, 21.8 dB and 3.7 GHz at ss, and VDD power rose from 14.8 to 19.2 mW at tt (`power`).
