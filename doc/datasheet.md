# sortapsense: datasheet

Wake-on-tap detector for a single-electrode triboelectric pad, IHP SG13G2, sg13_lv devices
only, 1.14 to 1.26 V, 0 to 70 C. Every figure here is from the **schematic** netlists (the
xschem leaves with estimated wire and bottom-plate loads) except those of the drawn core
(Drawn core, below); no figure comes from a model. Each table names the run that made it.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| PAD | in | the pad: 40 pF Cin to the amplifier's summing node (4 pF bottom plate on PAD) |
| TAPIN | in | production test tap, reaches the input through Ct = Cin/100 while TEST_EN is high |
| TEST_EN | in | CMOS level; high during the trim |
| IREF | in | 100 nA reference current into the bias block |
| C4..C0 | in | threshold code, CMOS levels (kit buffers drive them in the benches) |
| DET | out | CMOS, high while a tap is detected |

## Whole detector, over corners

The table is signoff's spec/table.md of one whole run, copied by `doc/tables.py`; every
figure is from the schematic netlists with estimated wire loads, none from an extracted
layout or the model. "Not measured" means that the part is not built, or that a run gave
no figure; each unmet row is open in `signoff/pending` with its reason.

<!-- results: written by doc/tables.py -->
From x.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 mV taps detected of 10 at typical, after trim | at least 10 | 10 | taps | tt | 10 | 10 | met on the schematic |
| 1 mV taps at the amplifier input detected of 10, after trim; core extracted once drawn | at least 10 | 10 | taps | tt | 10 | 10 | met on the schematic |
| detections beyond one per tap in the 10-tap run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| worst distance from a tap's peak to its detection | at most 2 | 0.23628 | ms | ff_hot | 0.03332 | 0.23628 | met on the schematic |
| detections from five cycles of 3 mV hum at 60 Hz, after trim | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| smallest detected tap after trim | at least 0.55, at most 0.85 | 1.0125 | mV | ff_hot | 0.7123 | 1.0125 | missed on the schematic |
| smallest detected tap after trim, 20 mismatch samples at typical | at least 0.55, at most 0.85 | 0.86226 | mV | tt sample 4 | 0.7123 | 0.86226 | missed on the schematic |
| smallest detected tap at the nominal code, before trim (reported) | at least 0.55, at most 0.85 | 1.2996 | mV | ff_hot | 0.6999 | 1.2996 | missed on the schematic (stretch) |
| smallest detected tap at the nominal code, 20 mismatch samples (reported) | at least 0.55, at most 0.85 | 1.0998 | mV | tt sample 4 | 0.69981 | 1.0998 | missed on the schematic (stretch) |
| amplifier input-referred noise, 1 Hz to 7 kHz, .noise on the schematic | at most 10 | 38.277 | uVrms | ff_hot | 18.186 | 38.277 | missed on the schematic |
| amplifier noise, stretch goal at typical | at most 6 | 25.4 | uVrms | tt | 25.4 | 25.4 | missed on the schematic (stretch) |
| amplifier gain at 1 kHz | at least 34, at most 38 | 35.446 | dB | ff_hot | 35.446 | 35.516 | met on the schematic |
| amplifier low -3 dB corner | at least 2, at most 20 | 5.3159 | Hz | ss_cold | 5.3159 | 6.9605 | met on the schematic |
| amplifier high -3 dB corner | at least 7000 | 86615 | Hz | ss_cold | 86615 | 89080 | met on the schematic |
| OTA differential loop phase margin in the amplifier | at least 55 | 93.263 | deg | ss_cold | 93.263 | 93.618 | met on the schematic |
| amplifier CMFB loop phase margin | at least 45 | 50.069 | deg | ff_hot | 50.069 | 53.707 | met on the schematic |
| differentiator CMFB loop phase margin | at least 45 | 88.02 | deg | ff_hot | 88.02 | 88.213 | met on the schematic |
| from a supply ramp with every node at zero, a 2 mV tap 100 ms later is detected at the nominal code | at least 1 | 1 | taps | tt | 1 | 1 | met on the schematic |
| quiescent power, transistors, from a transient | at most 13 | 5.9743 | uW | tt | 5.9743 | 5.9743 | met on the schematic |
| quiescent power, stretch goal | at most 8 | 5.9743 | uW | tt | 5.9743 | 5.9743 | met on the schematic (stretch) |
| model's smallest detected tap against the transistors' | at most 15 |  | % |  |  |  | not measured |
| model's detection rate over 1000 synthetic 1 mV taps with hum and noise (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| self-checking bench of the trim logic around the model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the routed trim logic | at most 0 |  | violations |  |  |  | not measured |
| PAD's measured peak of the 1 mV taps in the detect run | at least 0.99, at most 1.01 | 1 | mV | ss_cold | 1 | 1 | met on the schematic |
| PAD's measured peak of the 3 mV hum in the hum run | at least 2.97, at most 3.03 | 3 | mV | tt | 3 | 3 | met on the schematic |
| 1 mV taps detected of 3 after trim, 20 mismatch samples at typical | at least 3 | 3 | taps | tt sample 1 | 3 | 3 | met on the schematic |
| detections beyond one per tap in the three-tap part, 20 mismatch samples | at most 0 | 0 | pulses | tt sample 1 | 0 | 0 | met on the schematic |
| detections from two cycles of 3 mV hum after trim, 20 mismatch samples | at most 0 | 0 | pulses | tt sample 1 | 0 | 0 | met on the schematic |
| noise at x'' (.noise, 1 Hz to 50 kHz) on the whole chain; with hum it would fire DET in silicon | at most 1.2 | 1.5476 | mV | tt | 1.5476 | 1.5476 | missed on the schematic |
| rising threshold less falling threshold at code 8 (positive: the threshold falls once DET is high) | at least 0.5 | 1.2288 | nA | ss_cold | 1.2288 | 1.2737 | met on the schematic |
| DET rises exactly once on a slow, noisy upward crossing | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| DET falls exactly once on a slow, noisy downward crossing | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| DET within 50 us of a 1 nA overdrive crossing | at most 50 | 10.365 | us | ff_hot | 9.438 | 10.365 | met on the schematic |
| worst source-well forward bias of the quads under 3 mV hum | at most 0.15 | 0.041999 | V | ff_hot | 0.041999 | 0.041999 | met on the schematic |
<!-- end of results -->

## Trim

Ith = Iu*(4 + CODE) while DET is low and Iu*(2 + CODE) once it is high (second review
R2.1), Iu = 0.3 nA, CODE 0 to 31. The search runs as the trim logic will run it, in the
same transient as the measurements that follow (`benches/inc/trim.inc`): TEST_EN high with
CODE 0 and DET blanked for 5 ms, then for each bit from C4 to C0 the bit is set, DET is
ignored for 1 ms, the 70 mV test tap on TAPIN (0.7 mV at the input) peaks 3.5 ms after the
bit was set, and the bit is kept if DET is high at any time from 1 ms to 5 ms after it was
set; 30 ms in all. `mintap` then prints the smallest detected tap at the code found (after
trim, four bisection taps from 0.45 to 1.05 mV) and at code 8 (before trim, four taps from
0.3 to 1.9 mV), three 1 mV taps and two hum cycles, all in the same transient:

<!-- trim: written by doc/tables.py -->
From x.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code found by the search | 4 | 10 | 0 |
| smallest tap after trim (mV) | 0.7123 | 0.75 | 1.012 |
| smallest tap at code 8, before trim (mV) | 0.8998 | 0.6999 | 1.3 |
| PAD's peak of the 1 mV taps (mV) | 1 | 1 | 1 |

Over the 20 mismatch samples at tt: codes found 0 to 11, smallest tap after trim 0.7123 to 0.8623 mV; 0 runs stopped.
<!-- end of trim -->

## Blocks

Each from its block bench, one corner a run (`signoff sim signoff/sortapsense.toml BENCH
--corner C`), schematic.

**Threshold DAC** (`idac_dc`, and `comp_tran` below: one `signoff sim` run at the three corners
after Iu was lowered to 0.3 nA):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Iu (nA) | 0.304 | 0.303 | 0.311 |
| pedestal, 2 Iu (nA) | 0.611 | 0.607 | 0.650 |
| Ith at code 8, DET high / low (nA) | 3.042 / 3.649 | 3.035 / 3.642 | 3.133 / 3.755 |
| off-unit leakage (% of Iu) | 0.031 | 0.006 | 0.266 |
| monotonic over 32 codes | yes | yes | yes |

**Comparator with the DAC at code 8** (`comp_tran`; the subtractor is a 100 MOhm stand-in):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rising / falling threshold (nA) | 4.62 / 3.79 | 3.78 / 2.97 | 5.79 / 4.94 |
| hysteresis (nA) | 0.84 | 0.82 | 0.85 |
| delay at 1 nA overdrive (us) | 9.4 | 8.4 | 9.4 |
| DET edges on a noisy crossing, up / down | 1 / 1 | 1 / 1 | 1 / 1 |

**Operator core** (`neo_tran`: lpf + neo_core driven by x from a bench source; before the
DAC unit changed, which it does not use):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psi current, 0.7 mV tap (nA) | 7.78 | 9.41 | 3.48 |
| psi current, 1 mV tap (nA) | 16.3 | 19.9 | 7.2 |
| psi current, 3 mV hum, peak (nA) | 1.23 | 1.56 | 0.21 |
| resting offset (nA) | -0.34 | -1.16 | -0.59 |
| trim tap over hum | 6.3 | 6.0 | 16.7 |

**Multiplier** (`mult_dc`, multiplier + subtractor): K at the pins 6.07 uA/V2 (tt), 3.54
(ff_hot); gate range 51 mV (tt), body range 324 mV (tt); worst source-well forward bias
under 3 mV hum 0.069 V (tt), 0.042 V (ff_hot; limit 0.15, DR10).

**Low-pass and differentiators** (`lpf_ac`, `diff_ac`, `diff_cmfb_stb`; multiplier pins as
2 pF stand-ins in these block benches):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lpf fc (kHz) | 1.53 | 1.53 | 1.42 |
| lpf level at 1% THD, 500 Hz (mV) | 142 | 127 | 205 |
| diff tau (ms) | 0.199 | 0.199 | 0.181 |
| diff pole, DIFF1 / DIFF2 (kHz) | 4.66 / 5.31 | 4.82 / 5.55 | 4.22 / 4.74 |
| diff output impedance at 1 kHz (MOhm) | 0.41 | 0.35 | 0.50 |
| diff CMFB phase margin (deg) | 88.1 | 88.2 | 88.0 |

## Drawn core

We have drawn `neo_core` (two differentiators, two multipliers, the subtractor) as one
layout, `layout/neo_core.tcl`, from the kit's Magic device generators with the sizes of the
leaf schematics. Each leaf is placed as rows of devices, each row under a channel of Metal2
tracks, one track a net, with Metal3 stubs from the terminals and Metal3 risers between
channels. Every multiplier quad is a 2x2 common centroid (IOP and ION on the diagonals),
each device in its own n-well between shorted dummies. The capacitors are matched units of
cap_cmim, P and N sides interleaved. No wire is wider than the kit's wide-metal thresholds.

From `signoff run signoff/neo_core.toml` (SIGNOFF PASS):

| figure | value |
|---|---|
| size | 804 x 255 um (0.205 mm2) |
| DRC, kit KLayout deck | 0 errors |
| LVS against the leaf schematics | match |
| extracted wiring capacitance | 7.75 pF |

The schematic column is the same netlist without the leaves' estimated wire and plate
loads, because the layout carries its own:

| psi current, 1 mV tap (62.5 mV at x), `neo_core_tran` (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | 23.8 | 30.0 | 10.8 |
| extracted | 21.0 | 26.2 | 9.55 |

The limit is 5 nA: the lowest rising threshold that the trim reaches (4 Iu, 2 nA) with the
comparator's offset (about 1.3 nA) and the core's resting offset (up to 1.2 nA) on top. The
whole-chip benches still simulate the core from its schematic.

`doc/neo_core_layout.png` shows the layout: from the left DIFF1, DIFF2, MULT1, MULT2 and
SUB, with the top channel along the upper edge.

## What is not met, and why

- **Noise** (limit 10 uVrms): 25.4 at tt, 18.2 at ss_cold, 38.3 at ff_hot; see Noise below.
  First attempt recorded; the row stays open.
- **Noise at x''** (own row, 1.2 mV): 1.548 mV at tt, from the amplifier's output noise.
- **Smallest tap at ff_hot**: 1.095 mV (0.55 to 0.85): the comparator's systematic offset
  (about 3 nA at ff_hot, from the subtractor's output resistance against the comparator's trip
  level) and half the psi of tt put the trim tap above every code's threshold.
- **Whole-chip convergence**: every whole-chip run at the three corners finished; 3 of the
  20 mismatch samples of `mintap` at tt stopped with ngspice's 'timestep too small' at a
  DET edge (Newton across the Schmitt's snap without the kit models' voltage limiting; the
  benches' step guard cut the stops from 10 of 20). See the design notes.
- **Plan figures not met** (no row): DC gate current of the input pair 3.2 to 5.8 pA against
  the plan's 0.1 pA (DR7, not reachable with sg13_lv); resting Ipsi offset 0.97 nA sigma
  (20 samples, before the multiplier current was tripled) against 0.4; differentiator pole
  4.2 to 5.5 kHz against 5 to 10; lpf linear range 127 to 205 mV against 200.

## Noise

The amplifier's input-referred noise is set between 1 and 10 Hz by current noise at the
summing nodes, which refers to the input as i_n/(2 pi f Cin): the thin-oxide input pair's
gate-current shot noise (PSP gives the source- and drain-side gate currents separate shot
noise, about 0.3 pA per um of width at 27 C and 1 pA/um at 70 C), and the 1/f and shot
noise of the leakage that the pseudo-resistors carry. Doubling Cin and Cf together (40 pF,
640 fF) halved it; the input pair sits at the flat optimum between this shot noise and its
own 1/f noise (7 uV/rtHz at 1 Hz for 10 um2). Reaching 10 uVrms would take about 100 to
150 pF of Cin a side at ff_hot, or input devices that do not leak, which sg13_lv does not
offer. ngspice's devices are silent in transient; the noise at x'' (own row `neo_noise`) is
a .noise estimate on the whole chain.

## Plot

`doc/detect_tt.png`: PAD, the operator's inputs, x'^2 - x*x'' (computed from the node
voltages) and DET for the ten-tap run at tt after the search, from the waveforms that the detect bench wrote in the clean-clone `.ci/run` of commit b807066 (its figures equal the table's).
