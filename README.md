# saadrv

saadrv is a single-channel 2.56 Gb/s VCSEL driver hard IP for SKY130. A 100 ohm terminated CML input feeds a two-stage NMOS limiting amplifier (LA) with shunt inductive peaking. The LA steers a thin-oxide NMOS pair under g5v0d10v5 cascodes, which switches the modulation current between the VCSEL cathode and an on-chip dummy load on the anode supply. Two cascoded mirror DACs set the modulation current (1 to 8 mA) and the laser bias current (2 to 9 mA) from 3-bit pin words, referenced to a 100 uA bench current at IREF.

```
          VDD                  VDD                      VDDA          VDDA (board)
           |                    |                         |               |
       L1, R1            Rcm, cm2, L2, R2              dummy R         bond wire
INP --+    |                    |                         |               |
      Rt [stage 1] --------> [stage 2] --- gates ---> [NMOS pair       VCSEL
INN --+   NMOS CML            NMOS CML                 g5v0d10v5] --------+ OUT
      |    | I1                 | I2                   |      |
     VCM  tail mirrors from nbias                   mod DAC  bias DAC
                                                      (tail) (OUT cascode source)
           bias_gen: nbias = (VDD - Vgs)/R_ref, ndac and ncasc from IREF, VCASC from VDDA
```

The bias DAC feeds the source of the OUT-side cascode, so that cascode never turns off between bits. The modulation DAC's cascodes are thin-oxide on their own gate bias (ncasc), which keeps its compliance near 0.3 V at the pair's tail. The LA tails follow a res_high_po replica, so the stage 2 common mode tracks the output pair's Vgs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | CML data, 100 ohm differential termination to an internal VCM of about 1.25 V; AC-couple the source |
| OUT | out | VCSEL cathode; the anode goes to the board's VDDA |
| MOD[2:0] | in | Modulation current, (code + 1) mA; static CMOS levels on VDD |
| BIAS[2:0] | in | Laser bias current, (code + 2) mA; static CMOS levels on VDD |
| IREF | in | 100 uA reference current into the pin |
| VDD | supply | 1.71 to 1.89 V, LA and references |
| VDDA | supply | 3.3 to 3.6 V, the VCSEL anode supply, carries the dummy load and the VCASC replica |
| VSS | supply | ground |

Settings whose bias plus modulation exceeds 12 mA are outside the guaranteed range.

## Results

Transistor-level schematic with junction areas and estimated wire loads, no layout yet. Every figure comes from `signoff run signoff/saadrv.toml` at the corners tt (1.8 V, 27 C), ss (1.71 V, 85 C, high R and C), ss_cold (1.71 V, -20 C, high R and C) and ff (1.89 V, -20 C, low R and C), with VDDA at 3.3 V (3.6 V at ff).

| Figure | Limit | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| LA gain, pads to output-pair gates (dB) | >= 18 | 23.2 | 22.0 | 24.5 | 25.5 |
| LA -3 dB bandwidth (GHz) | >= 1.5 | 3.25 | 2.17 | 2.32 | 4.24 |
| Eye height, share of the amplitude (%) | >= 70 | 80.3 | 79.3 | 79.6 | 94.1 |
| Total jitter (UI) | <= 0.25 | 0.046 | 0.073 | 0.043 | 0.040 |
| Laser current rise, 20-80 % (ps) | <= 120 | 54.8 | 55.3 | 46.1 | 42.7 |
| Laser current fall, 20-80 % (ps) | <= 120 | 66.3 | 61.9 | 54.0 | 49.5 |
| Modulation error at 2 mA (%) | <= 10 | 0.64 | 0.72 | 0.55 | 0.75 |
| Modulation error at 8 mA (%) | <= 10 | 1.55 | 2.29 | 1.27 | 1.42 |
| Input noise, 10 MHz to 3 GHz, from .noise (mV rms) | <= 0.5 (stretch) | 0.130 | 0.163 | 0.120 | 0.105 |
| OUT capacitance at 2 GHz (pF), own budget | <= 0.6 | 0.556 | 0.688 | 0.542 | 0.449 |
| Output-pair gate common mode (V), own budget | 1.15 to 1.30 | 1.241 | 1.208 | 1.207 | 1.271 |

At tt only: input-referred offset sigma 1.09 mV over 50 fixed-seed mismatch samples (limit 5 mV), VDD power 14.8 mW at 8 mA modulation (limit 30 mW), anode power 40.1 mW (reported), and at 5.12 Gb/s an eye height of 79.1 % with 0.103 UI of total jitter (stretch).

![Laser current eye at tt](doc/eye_tt.png) The eye benches run PRBS7 at 6 mA modulation and 4 mA bias from a source of 400 mV differential EMF behind 50 ohm a side, which puts 200.9 mVpp at the pads at tt (213.8 at ss, 211.7 at ss_cold, 187.6 at ff, as the termination follows the resistor corner). Jitter adds 14.07 times the RJ estimated from `.noise` to the measured DJ, because ngspice devices are silent in a transient.

The OUT capacitance at ss misses its own 0.6 pF budget, and the model, the LA core layout and the datasheet are not built yet. `signoff/pending` lists each open item.

## Use

On a fresh machine with the tools below:

```
make tb          # whole channel at tt, PRBS7 into the VCSEL model; record in build/tb/tt
make check       # pytest, then signoff run on each configuration in signoff/
```

Other targets: `make eye CORNER=ss` (eye height, jitter and edges of that corner's record), `make ac`, `make noise`, `make mc` (offset over 50 mismatch samples), `make test`, `make stimulus` (regenerates the PRBS sources in `benches/stim/`) and `make plots` (the eye diagram above, which needs matplotlib).

Tools: ngspice, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit a file: input_term, la_core, peaking_inductor, output_stage, current_dac, bias_gen, and the top level saadrv |
| `benches/` | ngspice decks: ac, eye, eye5g, eye_zero, modulation, offset, power, noise, outcap, compliance |
| `benches/load/` | Bench models: bond wire and pad, VCSEL, IREF source, the channel board |
| `benches/stim/` | PRBS7 sources, generated by `eye.prbs` |
| `eye/` | PRBS generator, the eye measurement run after each eye bench, and the eye plot |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases and the planted faults |
| `doc/` | Design review table and design failures |
