# sortapsense: datasheet

Wake-on-tap detector for a single-electrode triboelectric pad, IHP SG13G2, sg13_lv devices
only, 1.14 to 1.26 V, 0 to 70 C. Every figure here is from the **schematic** netlists (the
xschem leaves with estimated wire and bottom-plate loads) except those of the drawn core
(Drawn core, below); no figure comes from a model. Each table names the run that made it.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| PAD | in | the pad: 80 pF Cin to the amplifier's summing node (8 pF bottom plate on PAD) |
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
From the clean-clone `.ci/run` of commit bfa27c0 (empty HOME, 8 cores: 21.3 min wall and 129 CPU-minutes for the whole CI run, 7682 s user and 82 s sys).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 mV taps detected of 10 at typical, after trim | at least 10 | 10 | taps | tt | 10 | 10 | met on the schematic |
| 1 mV taps at the amplifier input detected of 10, after trim; core extracted once drawn | at least 10 | 10 | taps | tt | 10 | 10 | met on the schematic |
| detections beyond one per tap in the 10-tap run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| worst distance from a tap's peak to its detection | at most 2 | 0.15383 | ms | ff_hot | 0.025652 | 0.15383 | met on the schematic |
| detections from five cycles of 3 mV hum at 60 Hz, after trim | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| smallest detected tap after trim | at least 0.55, at most 0.85 | 0.9375 | mV | ff_hot | 0.7123 | 0.9375 | missed on the schematic |
| smallest detected tap after trim, 20 mismatch samples at typical | at least 0.55, at most 0.85 |  | mV |  |  |  | not measured |
| smallest detected tap at the nominal code, before trim (reported) | at least 0.55, at most 0.85 | 1.1997 | mV | ff_hot | 0.59983 | 1.1997 | missed on the schematic (stretch) |
| smallest detected tap at the nominal code, 20 mismatch samples (reported) | at least 0.55, at most 0.85 |  | mV |  |  |  | not measured (stretch) |
| amplifier input-referred noise, 1 Hz to 7 kHz, .noise on the schematic | at most 10 | 19.254 | uVrms | ff_hot | 13.259 | 19.254 | missed on the schematic |
| amplifier noise, stretch goal at typical | at most 6 | 15.039 | uVrms | tt | 15.039 | 15.039 | missed on the schematic (stretch) |
| amplifier gain at 1 kHz | at least 34, at most 38 | 35.497 | dB | ff_hot | 35.497 | 35.568 | met on the schematic |
| amplifier low -3 dB corner | at least 2, at most 20 | 5.4836 | Hz | ff_hot | 5.4836 | 7.3211 | met on the schematic |
| amplifier high -3 dB corner | at least 7000 | 45293 | Hz | ss_cold | 45293 | 45968 | met on the schematic |
| OTA differential loop phase margin in the amplifier | at least 55 | 92.918 | deg | ss_cold | 92.918 | 93.25 | met on the schematic |
| amplifier CMFB loop phase margin | at least 45 | 55.196 | deg | tt | 55.196 | 56.511 | met on the schematic |
| differentiator CMFB loop phase margin | at least 45 | 88.02 | deg | ff_hot | 88.02 | 88.213 | met on the schematic |
| from a supply ramp with every node at zero, a 2 mV tap 100 ms later is detected at the nominal code | at least 1 |  | taps |  |  |  | not measured |
| quiescent power, transistors, from a transient | at most 13 | 5.9684 | uW | tt | 5.9684 | 5.9684 | met on the schematic |
| quiescent power, stretch goal | at most 8 | 5.9684 | uW | tt | 5.9684 | 5.9684 | met on the schematic (stretch) |
| model's smallest detected tap against the transistors' | at most 15 |  | % |  |  |  | not measured |
| model's detection rate over 1000 synthetic 1 mV taps with hum and noise (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| self-checking bench of the trim logic around the model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the routed trim logic | at most 0 |  | violations |  |  |  | not measured |
| PAD's measured peak of the 1 mV taps in the detect run | at least 0.99, at most 1.01 | 1 | mV | ss_cold | 1 | 1 | met on the schematic |
| PAD's measured peak of the 3 mV hum in the hum run | at least 2.97, at most 3.03 | 3 | mV | ss_cold | 3 | 3 | met on the schematic |
| 1 mV taps detected of 3 after trim, 20 mismatch samples at typical | at least 3 |  | taps |  |  |  | not measured |
| detections beyond one per tap in the three-tap part, 20 mismatch samples | at most 0 |  | pulses |  |  |  | not measured |
| detections from two cycles of 3 mV hum after trim, 20 mismatch samples | at most 0 |  | pulses |  |  |  | not measured |
| noise at x'' (.noise, 1 Hz to 50 kHz) on the whole chain; with hum it would fire DET in silicon | at most 1.2 | 1.465 | mV | tt | 1.465 | 1.465 | missed on the schematic |
| rising threshold less falling threshold at code 8 (positive: the threshold falls once DET is high) | at least 0.5 | 0.81753 | nA | ss_cold | 0.81753 | 0.84969 | met on the schematic |
| DET rises exactly once on a slow, noisy upward crossing | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| DET falls exactly once on a slow, noisy downward crossing | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| DET within 50 us of a 1 nA overdrive crossing | at most 50 | 9.429 | us | tt | 8.438 | 9.429 | met on the schematic |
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
From the clean-clone `.ci/run` of commit bfa27c0 (empty HOME, 8 cores: 21.3 min wall and 129 CPU-minutes for the whole CI run, 7682 s user and 82 s sys).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code found by the search | 10 | 17 | 0 |
| smallest tap after trim (mV) | 0.7123 | 0.7123 | 0.9375 |
| smallest tap at code 8, before trim (mV) | 0.6998 | 0.5998 | 1.2 |
| PAD's peak of the 1 mV taps (mV) | 1 | 1 | 1 |

Over the 20 mismatch samples at tt: codes found 0 to 20, smallest tap after trim 0.7123 to 0.8248 mV; 2 runs stopped.
<!-- end of trim -->

## Blocks

Each from its block bench, one corner a run (`signoff sim signoff/sortapsense.toml BENCH
--corner C`), schematic.

**Amplifier** (`lna_noise`, `lna_ac`, `ota_stb`, `lna_cmfb_stb`; Cin 80 pF, Cf 1.28 pF):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input-referred noise, 1 Hz to 7 kHz (uVrms; limit 10) | 15.0 | 13.3 | 19.3 |
| gain at 1 kHz (dB) | 35.55 | 35.57 | 35.50 |
| low / high -3 dB corner (Hz / kHz) | 5.5 / 46.0 | 7.3 / 45.3 | 5.5 / 45.5 |
| OTA loop phase margin (deg) | 93.0 | 92.9 | 93.3 |
| CMFB loop phase margin (deg) | 55.2 | 56.5 | 55.7 |
| net gate current of the pair into each summing node, ig_pa (pA) | +4.06 | +2.80 | +0.29 |
| bench supply current, bias and lpf included (uA) | 3.492 | 3.400 | 3.640 |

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

Every unmet row is open in `signoff/pending` with its figure and reason; in short:

- **Noise** (limit 10 uVrms): 15.0 at tt, 13.3 at ss_cold, 19.3 at ff_hot after three
  recorded attempts (Noise, below). Out of reach within the specification's 80 pF of Cin
  and sg13_lv; printed with its best figure.
- **Noise at x''** (own row, 1.2 mV): about 1.47 mV at tt, from the amplifier's output noise.
- **Smallest tap at ff_hot** (0.55 to 0.85 mV): the search ends at code 0 there. The test
  tap gives about 3.5 nA of psi at ff_hot, and the comparator's rising threshold sits about
  2 nA above Ith (1 nA at tt), so even code 0 is too high. The fixes (weak-inversion VDS of
  4 UT at ff_hot, thresholds measured against the real subtractor) are not built yet.
- **Mismatch rows**: in the run of the tables above, two of the 20 samples stopped with ngspice's
  'timestep too small' at a DET edge, so signoff voids them and the rows over the samples
  give no figure; sample 11 also gave one detection from two hum cycles. The start-up run
  at ss_cold stopped too, at the DET edge of its tap.
- **Plan figures not met** (no row): DC gate current of the input pair 0.3 to 4.1 pA against
  the plan's 0.1 pA (DR7, not reachable with sg13_lv); resting Ipsi offset 0.97 nA sigma
  (20 samples, before the multiplier current was tripled) against 0.4; differentiator pole
  4.2 to 5.5 kHz against 5 to 10; lpf linear range 127 to 205 mV against 200.

## Noise

Below 10 Hz the amplifier's input-referred noise is current noise at the summing nodes,
which refers to the input as i_n/(2 pi f Cin): the shot noise of the thin-oxide input
pair's source- and drain-overlap tunnelling currents (they flow in opposite directions, so
their noise adds; about 0.5 pA per um of width at tt, 2 pA/um at ff_hot) and the shot noise
of the net leakage that the pseudo-resistors carry. Above it sit the pair's own 1/f noise
and that of the OTA's loads.

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Cin 40 pF, Cf 640 fF; input pair at the flat optimum | 25.4 | 18.2 | 38.3 |
| 2 | Cin 80 pF, Cf 1.28 pF; 0.15u/60u pseudo-resistors; the pair's well on its source | 16.3 | 14.4 | 20.6 |
| 3 | OTA loads at four times the area, CMFB-controlled top source 3 of 5 units | 15.0 | 13.3 | 19.3 |

Noise in uVrms, 1 Hz to 7 kHz, `lna_noise` on the schematic. After the third attempt the
input pair is 75% of the noise power at tt and ss_cold (its 1/f noise, 11 uVrms on its own
at tt) and 88% at ff_hot (40% of it 1/f noise, 56% gate-current shot noise); the
pseudo-resistors are 15% at tt and the loads under 10% at every corner. Because 1/f power
falls as 1/W and the gate shot power grows as W, the pair's width is near the optimum of
the worst corner, ff_hot, where the pair alone gives 18 uVrms. Meeting 10 uVrms would take
about 150 pF of Cin a side or input devices with less 1/f noise or leakage; neither is
available within the 80 pF limit and sg13_lv. ngspice's devices are silent in transient;
the noise at x'' (own row `neo_noise`, 1.465 mV at tt after the third attempt) is a .noise
estimate on the whole chain.

## Plot

`doc/detect_tt.png`: PAD, the operator's inputs, x'^2 - x*x'' (computed from the node
voltages) and DET for the detect run at tt: the trim search with its five test taps on
TAPIN (0 to 30 ms), then ten 1 mV taps at PAD, from the waveforms that the detect bench
wrote in the clean-clone `.ci/run` of commit bfa27c0 (its figures equal the table's).
