# sortapsense: datasheet

Wake-on-tap detector for a single-electrode triboelectric pad, IHP SG13G2, sg13_lv devices
only, 1.14 to 1.26 V, 0 to 70 C. In every whole-chip bench and in the block benches that
hold the whole core, neo_core is its **extracted layout** (capacitance only; Drawn core,
below); every other cell is its **schematic** (the xschem leaves with estimated wire and
bottom-plate loads). No figure comes from a model. Each table names the run that made it.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| PAD | in | the pad: 80 pF Cin to the amplifier's summing node (8 pF bottom plate on PAD) |
| TAPIN | in | production test tap, reaches the input through Ct = Cin/100 while TEST_EN is high; acts as 0.7 mV only under the search's conditions (Trim) |
| TEST_EN | in | CMOS level; high during the trim, under the search's conditions (Trim) |
| IREF | in | 100 nA reference current into the bias block |
| C4..C0 | in | threshold code, CMOS levels (kit buffers drive them in the benches) |
| DET | out | CMOS, high while a tap is detected; a new rise waits about 2 ms after the comparator last fell. One pulse per tap at tt; at other corners a tap can give a second pulse about 1 ms after the first (What is not met) |

## Whole detector, over corners

The table is signoff's spec/table.md of one whole run, copied by `doc/tables.py`. neo_core
is its extracted layout wherever a bench holds it, every other cell its schematic; signoff
writes "on the schematic" on each row whose bench holds a schematic cell. None is from the
model. "Not measured" means that the part is not built, or that a run gave no figure; each
unmet row is open in `signoff/pending` with its reason.

The taps of every figure are Gaussian at PAD (0.5 ms FWHM): the benches shape the pad's
source to give them. A tap that is Gaussian at the pad's source reaches PAD high-passed by
the pad's 2.2 MOhm, carries more psi for the same peak at PAD, and is detected at smaller
peaks; such taps can fail the smallest-tap row (below 0.55 mV) at the fast hot corner. No
bench here drives them.

<!-- results: written by doc/tables.py -->
From the clean-clone `.ci/run` of commit 56bbd7b (empty HOME, 8 cores: 17.1 min wall and 110 CPU-minutes for the whole CI run, 6530 s user and 78 s sys).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 mV taps detected of 10 at typical, after trim | at least 10 | 10 | taps | tt | 10 | 10 | met on the schematic |
| 1 mV taps at the amplifier input detected of 10, after trim; core extracted once drawn | at least 10 | 10 | taps | tt | 10 | 10 | met on the schematic |
| detections beyond one per tap in the 10-tap run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| worst distance from a tap's peak to its detection | at most 2 | 0.18935 | ms | ff_hot | 0.15107 | 0.18935 | met on the schematic |
| detections from five cycles of 3 mV hum at 60 Hz, after trim | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| smallest detected tap after trim | at least 0.55, at most 0.85 | 0.67481 | mV | ff_hot | 0.67481 | 0.7123 | met on the schematic |
| smallest detected tap after trim, 20 mismatch samples at typical | at least 0.55, at most 0.85 | 0.67481 | mV | tt sample 4 | 0.67481 | 0.7123 | met on the schematic |
| smallest detected tap at the nominal code, before trim (reported) | at least 0.55, at most 0.85 | 0.89975 | mV | ff_hot | 0.6998 | 0.89975 | missed on the schematic (stretch) |
| smallest detected tap at the nominal code, 20 mismatch samples (reported) | at least 0.55, at most 0.85 | 0.99972 | mV | tt sample 11 | 0.49986 | 0.99972 | missed on the schematic (stretch) |
| amplifier input-referred noise, 1 Hz to 7 kHz, .noise on the schematic | at most 10 | 19.134 | uVrms | ff_hot | 13.191 | 19.134 | missed on the schematic |
| amplifier noise, stretch goal at typical | at most 6 | 13.641 | uVrms | tt | 13.641 | 13.641 | missed on the schematic (stretch) |
| amplifier gain at 1 kHz | at least 34, at most 38 | 35.306 | dB | ff_hot | 35.306 | 35.334 | met on the schematic |
| amplifier low -3 dB corner | at least 2, at most 20 | 3.4219 | Hz | ff_hot | 3.4219 | 6.7625 | met on the schematic |
| amplifier high -3 dB corner | at least 7000 | 32637 | Hz | ff_hot | 32637 | 33429 | met on the schematic |
| OTA differential loop phase margin in the amplifier | at least 55 | 94.986 | deg | ss_cold | 94.986 | 95.465 | met on the schematic |
| amplifier CMFB loop phase margin | at least 45 | 56.688 | deg | tt | 56.688 | 62.224 | met on the schematic |
| differentiator CMFB loop phase margin | at least 45 | 88.234 | deg | tt | 88.234 | 88.534 | met on the schematic |
| from a supply ramp with every node at zero, a 2 mV tap 100 ms later is detected at the nominal code | at least 1 | 1 | taps | tt | 1 | 1 | met on the schematic |
| quiescent power, transistors, from a transient | at most 13 | 6.0239 | uW | tt | 6.0239 | 6.0239 | met on the schematic |
| quiescent power, stretch goal | at most 8 | 6.0239 | uW | tt | 6.0239 | 6.0239 | met on the schematic (stretch) |
| model's smallest detected tap against the transistors' | at most 15 |  | % |  |  |  | not measured |
| model's detection rate over 1000 synthetic 1 mV taps with hum and noise (reported) | no limit |  | % |  |  |  | not measured (stretch) |
| self-checking bench of the trim logic around the model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the routed trim logic | at most 0 |  | violations |  |  |  | not measured |
| PAD's measured peak of the 1 mV taps in the detect run | at least 0.99, at most 1.01 | 0.99998 | mV | ss_cold | 0.99998 | 1 | met on the schematic |
| PAD's measured peak of the 3 mV hum in the hum run | at least 2.97, at most 3.03 | 3 | mV | tt | 3 | 3 | met on the schematic |
| fewest DET rises for one tap (1, 5, 20 mV alone; 1 mV at 8 phases of 5 mV hum, 50 and 60 Hz) | at least 1 | 0 | pulses | ss_cold | 0 | 1 | missed on the schematic |
| most DET rises for one tap, same taps | at most 1 | 2 | pulses | ss_cold | 1 | 2 | missed on the schematic |
| DET rises outside every tap's window in the events run | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| longest time DET stays high for one event | at most 2 | 1.6001 | ms | ff_hot | 1.2347 | 1.6001 | met on the schematic |
| detections from 3 mV hum from 10 ms after a 20 mV tap | at most 0 | 0 | pulses | tt | 0 | 0 | met on the schematic |
| DET rises for a 1 mV tap on that hum, 10 ms after the 20 mV tap | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| code found by the trim search at each corner | at least 3, at most 28 | 9 | code | ff_hot | 9 | 14 | met on the schematic |
| code found by the trim search, 20 mismatch samples at typical | at least 3, at most 28 | 4 | code | tt sample 11 | 4 | 20 | met on the schematic |
| peak psi current of the 0.7 mV trim tap above rest, band-pass and core with idac and comp | at least 2.5 | 4.9306 | nA | ff_hot | 4.9306 | 9.5131 | met on the schematic |
| 1 mV taps detected of 3 after trim, 20 mismatch samples at typical | at least 3 | 3 | taps | tt sample 1 | 3 | 3 | met on the schematic |
| detections beyond one per tap in the three-tap part, 20 mismatch samples | at most 0 | 0 | pulses | tt sample 1 | 0 | 0 | met on the schematic |
| detections from two cycles of 3 mV hum after trim, 20 mismatch samples | at most 0 | 0 | pulses | tt sample 1 | 0 | 0 | met on the schematic |
| noise at x'' (.noise, 1 Hz to 50 kHz) on the whole chain; with hum it would fire DET in silicon | at most 1.2 | 0.14949 | mV | tt | 0.14949 | 0.14949 | met on the schematic |
| rising threshold less falling threshold at code 13 (positive: the threshold falls once DET is high) | at least 0.5 | 1.7599 | nA | ff_hot | 1.7599 | 1.865 | met on the schematic |
| DET rises exactly once on a slow, noisy upward crossing | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| DET falls exactly once on a slow, noisy downward crossing | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| DET within 50 us of a 1 nA overdrive crossing | at most 50 | 92.704 | us | ss_cold | 87.703 | 92.704 | missed on the schematic |
| the subtractor's current at the comparator's trip level, core at rest, code 0 | at most 0.2 | 0.054705 | nA | tt | 0.028598 | 0.054705 | met on the schematic |
| VDS of the threshold mirror's diode at code 0 with DET low, in thermal voltages | at least 4 | 4.9994 | UT | ff_hot | 4.9994 | 11.148 | met on the schematic |
| band-pass high-pass corner, -3 dB from the peak, loaded by neo_core | at least 200, at most 500 | 246.98 | Hz | ff_hot | 246.98 | 297.12 | met on the schematic |
| band-pass low-pass corner, -3 dB from the peak (1.5 kHz +/- 30%) | at least 1050, at most 1950 | 1244.3 | Hz | ff_hot | 1244.3 | 1449.8 | met on the schematic |
| fLP/fHP, both corners from one gm/C | at least 4.5, at most 5.5 | 4.8796 |  | ss_cold | 4.8796 | 5.0381 | met on the schematic |
| band-pass peak gain, x to xf | at least 1.5, at most 3.5 | 1.9491 | dB | ff_hot | 1.9491 | 2.4415 | met on the schematic |
| 60 Hz hum at x (differential peak) at which the gain to a 720 Hz tone falls 1 dB | at least 400 | 600 | mV | tt | 600 | 600 | met on the schematic |
| smaller of OUTP's excursions above and below its rest under an 800 mV tone at 720 Hz | at least 340 | 375.4 | mV | ff_hot | 375.4 | 417.26 | met on the schematic |
| trim tap's psi current through bpf over the same through release 1's low-pass | at least 0.9, at most 1.15 | 0.95161 |  | tt | 0.95161 | 1.0375 | met on the schematic |
| band-pass supply current, IB included | at most 50 | 46.868 | nA | tt | 46.868 | 46.868 | met on the schematic |
| worst source-well forward bias of the quads under 3 mV hum | at most 0.15 | 0.041966 | V | ff_hot | 0.041966 | 0.041966 | met on the schematic |
| worst VDS over every weak-inversion diode and its copies, in thermal voltages | at least 4 | 1.865 | UT | ff_hot | 1.865 | 8.9592 | missed on the schematic |
| worst VDS - max(VDSAT, 4 UT) - 50 mV over the bias block's cascodes | at least 0 | 221.11 | mV | ss_cold | 221.11 | 581.42 | met on the schematic |
| worst resting offset between the inner gate nodes of either multiplier, 20 mismatch samples | at most 2 |  | mV |  |  |  | not measured |
| worst resting offset between the inner well nodes of either multiplier, 20 mismatch samples | at most 2 |  | mV |  |  |  | not measured |
<!-- end of results -->

## Trim

Ith = Iu*(2 + CODE) while DET is low and Iu*CODE once it is high (second review R2.1),
Iu = 0.77 nA, CODE 0 to 31, and the comparator adds about 4.5 nA of its own to IPSI, so
that the trim points of the mismatch samples, spread several nA either side by the
subtractor's resting offset, fall inside codes 3 to 28. The nominal code is 13. The search runs as the trim logic will run it, in the
same transient as the measurements that follow (`benches/inc/trim.inc`): TEST_EN high with
CODE 0 and DET blanked for 5 ms, then for each bit from C4 to C0 the bit is set, DET is
ignored for 1 ms, the 70 mV test tap on TAPIN (0.7 mV at the input with PAD held at VSS)
peaks 3.5 ms after the bit was set, and the bit is kept if DET is high at any time from
1 ms to 5 ms after it was set; 30 ms in all. `mintap` then prints the smallest detected
tap at the code found (after trim, four bisection taps from 0.45 to 1.05 mV) and at the
nominal code 13 (before trim, four taps from 0.3 to 1.9 mV), three 1 mV taps and two hum
cycles, all in the same transient.

The code found is right only under two conditions of the search, which the benches keep
(their search starts from the chip's operating point, and the pad's source holds PAD at
0 V through it); without either, the smallest detected tap after trim can leave its row's
0.55 to 0.85 mV:

- **PAD held at VSS** through a low impedance (the pad's 100 pF and 2.2 MOhm do not hold
  it). Ct and its dummy inject into both summing nodes, whose common mode is free at AC.
  With PAD on the pad or left open, PAD follows that common mode through Cin, part of the
  injected charge turns differential, and the test tap acts larger than 0.7 mV: the search
  then finds too high a code.
- **No sooner than 200 ms after power-up.** The summing nodes start near 0 V and reach
  their operating point only through the pseudo-resistors, so the amplifier's gain keeps
  rising long after the supply is up. One transient at ff_hot, where the amplifier's low
  corner is lowest (3.4 Hz), gives the wait: the schematics of bias, ota, lna_fb and the
  band-pass as load, the supply ramped from 0 V in 100 us with every node at 0 V, PAD at
  VSS, TEST_EN high and a 10 mV 1 kHz tone on TAPIN. Against the settled gain from TAPIN
  to x (0.583, from an AC run of the same circuit at its operating point), the gain was
  79% 20 ms after the ramp, within 2% from 133 ms on and within 1% from 182 ms on (both
  scratch decks run once on commit 14ad66a, not kept). At 200 ms it is 0.8% low, which
  lowers the test tap's psi by about 1.7%, a fifth of a code step at ff_hot's code 9. A
  search on a gain still low finds too low a code.

<!-- trim: written by doc/tables.py -->
From the clean-clone `.ci/run` of commit 56bbd7b (empty HOME, 8 cores: 17.1 min wall and 110 CPU-minutes for the whole CI run, 6530 s user and 78 s sys).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code found by the search | 12 | 14 | 9 |
| smallest tap after trim (mV) | 0.7123 | 0.7123 | 0.6748 |
| smallest tap at the nominal code 13, before trim (mV) | 0.7998 | 0.6998 | 0.8998 |
| PAD's peak of the 1 mV taps (mV) | 1 | 1 | 1 |

Over the 20 mismatch samples at tt: codes found 4 to 20, smallest tap after trim 0.6748 to 0.7123 mV; 0 runs stopped.
<!-- end of trim -->

## Blocks

Each from its block bench in the clean-clone `.ci/run` named above the results table (one
run a corner); neo_core extracted where a bench holds it, the other blocks from their
schematics.

**Amplifier** (`lna_noise`, `lna_ac`, `ota_stb`, `lna_cmfb_stb`; Cin 80 pF, Cf 1.28 pF; the
band-pass is the load):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input-referred noise, 1 Hz to 7 kHz (uVrms; limit 10) | 13.64 | 13.19 | 19.13 |
| gain at 1 kHz (dB) | 35.33 | 35.33 | 35.31 |
| low / high -3 dB corner (Hz / kHz) | 4.8 / 33.4 | 6.8 / 33.1 | 3.4 / 32.6 |
| OTA loop phase margin (deg) | 95.5 | 95.0 | 95.4 |
| CMFB loop phase margin (deg) | 56.7 | 62.2 | 57.5 |
| net gate current of the pair into each summing node, ig_pa (pA) | 3.68 | 2.49 | 0.035 |
| bench supply current, bias and band-pass included (uA) | 3.476 | 3.370 | 3.578 |

The amplifier benches carry a 0.1 pS shunt on every node (`.option rshunt=1e13`): with the
band-pass as load ngspice finds no DC operating point at ss_cold without it (design notes,
"Band-pass").

**Band-pass** (`bpf_ac`: fed at VCM, loaded by the real core; psi factor against release
1's low-pass driving an identical core):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| high-pass / low-pass corner (Hz) | 284 / 1405 | 297 / 1452 | 247 / 1246 |
| ratio | 4.95 | 4.89 | 5.05 |
| peak gain (dB) | 2.31 | 2.44 | 1.94 |
| 60 Hz hum at x for a 1 dB loss of a 720 Hz tone (mV) | 600 or more | 600 or more | 600 or more |
| output swing a side (mV) | 391 | 420 | 376 |
| trim tap's psi over release 1's | 0.95 | 1.00 | 1.04 |
| supply current (nA) | 46.9 | 48.6 | 43.9 |

**Operator core** (`neo_tran`: band-pass + neo_core driven by x from a bench source, IPSI
loaded by idac and comp and held at the trip level to read its current):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| psi current, 0.7 mV trim tap (nA; row at least 2.5) | 8.54 | 9.92 | 5.08 |
| psi current, 1 mV tap (nA) | 20.1 | 26.7 | 11.1 |
| psi current, 3 mV hum, peak (nA) | 0.0062 | 0.0030 | 0.0034 |
| resting offset (nA) | 0.004 | 0.062 | 0.011 |
| trim tap over hum | 1373 | 3340 | 1492 |

**Threshold at IPSI** (`ipsi_dc`: a slow current ramp into IPSI with the real band-pass,
core, idac at code 0 and comp):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| subtractor's current at the comparator's trip (nA; row at most 0.2) | 0.006 | 0.005 | 0.002 |
| trip level below VDD (V) | 0.358 | 0.422 | 0.279 |
| threshold diode VDS at code 0 (UT; row at least 4) | 8.16 | 11.15 | 5.00 |

**Comparator with the DAC at code 13** (`comp_tran`, loaded by the real band-pass and the
extracted core at rest): rising threshold 7.23 / 7.50 / 6.48 nA, hysteresis 1.85 / 1.86 /
1.76 nA, delay at 1 nA overdrive 91.7 / 92.7 / 87.7 us (row at most 50, open: IPSI's drawn
wiring; 42.4 / 38.4 / 43.4 us on the schematic core), one DET rise and one fall on a noisy
crossing at each corner (tt / ss_cold / ff_hot). DET follows the comparator's output, but a new rise passes only about 2 ms (tt)
after the comparator last fell, so at tt a large tap gives one pulse.

**Headroom** (`headroom`: the chip at rest from a transient): worst weak-inversion VDS
5.23 / 8.96 / 1.87 UT (the bias replica's 250 pA diodes at ff_hot; every other block is at
4.2 UT or more there, the comparator's NB at 2.93 UT), worst bias cascode margin 392 /
221 / 581 mV.

**Differentiators** (`diff_cmfb_stb`, loaded by the real multipliers, subtractor and
comparator): CMFB phase margin 88.2 / 88.3 / 88.5 deg. From `diff_ac` (no row, so not run
by `signoff run`; `signoff sim` at the three corners while the headroom was built): tau
0.207 / 0.203 / 0.211 ms, pole 4.39 / 4.62 / 3.49 kHz.

## Drawn core

We have drawn `neo_core` (two differentiators, two multipliers, the subtractor) as one
layout, `layout/neo_core.tcl`, from the kit's Magic device generators with the sizes of the
leaf schematics. Each leaf is a device deck under a capacitor deck of about the same size:
rows of devices, each under a channel of tracks whose order the script lists per row,
with VSS tracks as shields between the P and N nets of a pair, and above them the leaf's
MIM units over a Metal4 plane at VSS (in strips under the kit's slit width) wherever a
bottom plate is not at VSS. The leaves sit in three bands: the differentiators, the
multipliers, the subtractor, with the top channel between the first two.

Each quad device is drawn as two halves placed ABCD over DCBA, so that the gate, well and
output pairs share one centroid, with shorted dummies on all four sides and a p+ ring at
VSS around it. Cd and Co of each differentiator form one array with a common centroid
for each pair and dummy units at the ends. The multipliers' CG, CB and CD are two units a
side in ABBA order, their top plates on the inner nodes, and CB and CD sit next to the
inner nets' risers, with an empty track on each side of every inner net. The
subtractor's PMOS mirror units are ABBA in three groups with a dummy unit at each end.

From `signoff run signoff/neo_core.toml` on the commit that drew it (567a753; figures of
the extracted layout, the schematic's from the same bench, `neo_core_agree`):

| figure | value |
|---|---|
| size | 577.0 x 272.8 um (0.157 mm2; row at most 0.08, open) |
| DRC, kit KLayout deck | 0 errors |
| LVS against the leaf schematics | match |
| psi current, 1 mV tap, extracted, tt / ss_cold / ff_hot (nA; row at least 5) | 24.28 / 29.88 / 13.36 |
| extracted psi as a share of the schematic's, tt / ss_cold / ff_hot (row 95 to 105%, open) | 92.8 / 93.9 / 93.3% |

The second pass took 0.316 mm2 and gave 90.0 to 91.6% of the schematic's psi; the first
pass 0.205 mm2 and 88%. Every whole-chip bench, and every block bench that holds the
whole core (bpf_ac, comp_tran, ipsi_dc, mult_offset, neo_noise, neo_tran), simulates the
extracted core, reduced by `layout/reduce.py` (parallel units merged, dummies dropped).

`doc/neo_core_layout.png` shows the layout: the differentiators along the bottom, the
multipliers in the middle band, the subtractor along the top.

## What is not met, and why

Every unmet row is open in `signoff/pending` with its figure and reason; in short, from the
clean-clone run named above the results table:

- **Noise** (limit 10 uVrms): 13.64 at tt, 13.19 at ss_cold, 19.13 at ff_hot, after three
  recorded attempts (Noise, below). Out of reach within the specification's 80 pF of Cin
  and sg13_lv; printed with its best figure.
- **Events**: at tt every tap gives one pulse; DET stays high 1.60 ms at most (ff_hot) and the
  recovery after a 20 mV tap is clean. At ss_cold and ff_hot the 5 mV tap gives two
  pulses. A 1 mV tap can give two as well, the second about 1 ms after the first, at
  corners other than tt (seen at ss_cold and at ss, 1.14 V, 70 C in ten-tap runs of the
  whole chip outside the benches here); in the events run every 1 mV tap gave one. At
  ss_cold the taps from 102.5 ms on give no pulse: the band-pass outputs' common mode
  drifts to VDD within about 110 ms of the bench's start (a few pA drawn from its taps;
  design notes, "Band-pass output drift in the chip"). An output common-mode
  clamp mended that and was dropped, since the amplifier benches then lost their
  operating point at ss_cold.
- **Comparator delay**: 88 to 93 us at 1 nA overdrive against 50, with the drawn core's
  244 fF of wiring on IPSI (38 to 43 us on the schematic core). The whole-chip latency
  is 0.15 to 0.19 ms against 2.
- **Headroom at ff_hot**: the bias replica's 250 pA diodes sit at 1.87 UT (limit 4).
- **Multipliers**: samples 12 and 16 of `mult_offset` give no operating point; the others
  stay inside 0.91 mV (gates) and 0.31 mV (wells).
- **Drawn core**: 0.157 mm2 against 0.08, and the extracted psi 92.8 to 93.9% of the
  schematic's against 95 to 105%.
- **Not caught**: the subtractor's planted slip changes only its schematic, which the chip
  benches no longer simulate; the comparator's planted slip is caught.
- **Plan figures not met** (no row): DC gate current of the input pair 0.01 to 3.5 pA against
  the plan's 0.1 pA (DR7, not reachable with sg13_lv); differentiator pole 3.5 to 4.6 kHz
  against 4 to 10.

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
the noise at x'' (own row `neo_noise`, 0.166 mV at tt with the band-pass, 1.465 mV before it) is a
.noise estimate on the whole chain.

## Plot

`doc/detect_tt.png`: PAD, the operator's inputs, x'^2 - x*x'' (computed from the node
voltages) and DET for the detect run at tt: the trim search with its five test taps on
TAPIN (0 to 30 ms), then ten 1 mV taps at PAD, from the waveforms that the detect bench
wrote in a `make` demo run at commit 77f8f43 (neo_core extracted, the other cells from their schematics; code 12, ten taps detected, latency 0.151 ms).
