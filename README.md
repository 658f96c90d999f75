# sortapsense

sortapsense is analog IP for a wearable patch chip: a wake-on-tap detector that lets the
rest of the chip sleep until a finger taps a single-electrode triboelectric pad. It
catches a 1 mV tap at its amplifier input and ignores 60 Hz mains hum, on IHP SG13G2
with sg13_lv devices only, from a 1.14 to 1.26 V supply over 0 to 70 C.

It computes the nonlinear energy operator psi = x'^2 - x*x'' in analog (J. F. Kaiser,
"On a simple algorithm to calculate the 'energy' of a signal", ICASSP 1990): psi weighs
amplitude by frequency, so a short tap stands far above slow, larger hum. The chain
follows the operator-based recording system of J. Y. Lim et al., "Design of
operator-based low power recording system for detecting contact signals from
triboelectric touch sensor" (2022, sections on the amplifier, the differentiator and the
body-and-gate multiplier), with a band-pass ahead of the operator and a trimmed threshold.

## Block diagram

```
 bench pad model                    sortapsense (analog top, spice/sortapsense.spice)
 Vs --||-- PAD --+--> lna (ota + lna_fb) --x--> bpf (HP ~290 Hz, LP ~1.45 kHz) --xf--+
     100p        |    Cin 80 pF, Cf 1.28 pF, pseudo-resistors                        |
             2.2M|                        +------------------------------------------+
 TAPIN--TG--Ct---+ (TEST_EN)              +--> diff1 --x'--+--> mult1 gate+body: x'*x' ---+
                                          |                +--> diff2 --x''--> mult2 gate  |
                                          +-----------------------------------> mult2 body |
 IREF --> bias --> bias currents, VCM, VPR         sub: Ipsi = I(mult1) - I(mult2) <-------+
                                                              |
 C4..C0 --> idac: Ith = Iu*(4 + CODE), less 2 Iu while DET is high (Iu = 0.3 nA) --> comp --> DET
                                                          (one pulse per event: 2.5 ms blanking)
 (neo_core = diff1, diff2, mult1, mult2, sub)
```

## Results

The table is signoff's own (spec/table.md of one whole `signoff run signoff/sortapsense.toml`),
copied by `doc/tables.py`. Every figure is from the schematic netlists with estimated wire
loads; none is from an extracted layout or the model (the drawn core is judged on its
own by `signoff/neo_core.toml`). "Not measured" means that the part is not built, or that
a run gave no figure; each unmet row is open in `signoff/pending` with its reason. The run
ended SIGNOFF OPEN: the detector is not signed off.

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

## Using it

- `make` draws the leaf schematics' netlists and runs the typical-corner demo: the trim
  search, then ten 1 mV taps, printing detections and latencies and writing
  `doc/detect_tt.png` (it installs matplotlib with pip if it is missing; about 2 minutes of
  one core).
- `make test` runs what CI runs: the tests of the benches' own measurement code and of
  the schematics, then `signoff run` on every configuration in `signoff/`, then prints the
  open items of `signoff/pending`.

The project needs the `signoff` command (the project's tested sign-off tool, installed on
its machines), ngspice with the kit's OSDI models, OpenVAF (it compiles the benches' step
guard, `benches/va/stepguard.va`), xschem, and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` ends with one verdict line: only **SIGNOFF PASS** means signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its
reason: the design is not finished.

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | the leaf schematics (`*.sch`), drawn by `xschem/draw.py` from their device lists in `xschem/src/*.cell`, where each size has its reason |
| `spice/` | the hand-written levels above the leaves: `lna`, `neo_core`, `sortapsense` |
| `benches/` | plain ngspice decks, one per figure group; `benches/inc/` holds the chip bench, the trim search, the tap scorer and the bisection |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | tests of the benches' own scripts and of the drawn schematics |
| `doc/` | datasheet, design notes, design review table, plots |
| `layout/` | the drawn core, `neo_core.tcl` (Magic, the kit's device generators); `make layout` writes build/layout/neo_core.gds, judged by `signoff/neo_core.toml`. The kit's latch-up rule LU.b and its wide-metal spacing rules are judged by signoff's DRC with the kit's KLayout deck; the project writes no rule script of its own |
| `rtl/`, `model/`, `flow/` | the trim logic, the real-number model and the logic's flow: not built yet (see `signoff/pending`) |
