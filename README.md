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
 C4..C0 --> idac: Ith = Iu*(2 + CODE), less 2 Iu while DET is high (Iu = 0.77 nA) --> comp --> DET
                                   (comp adds 4.5 nA to Ipsi)
                                                          (about 2 ms blanking: one pulse per tap at tt)
 (neo_core = diff1, diff2, mult1, mult2, sub)
```

## Results

The table is signoff's own (spec/table.md of one whole `signoff run signoff/sortapsense.toml`),
copied by `doc/tables.py`. In every whole-chip bench, and in the block benches that hold
the whole core (bpf_ac, comp_tran, ipsi_dc, mult_offset, neo_noise, neo_tran), neo_core is
its extracted layout (capacitance only, parallel units merged by `layout/reduce.py`);
every other cell is its schematic with estimated wire loads. signoff writes "on the
schematic" on every row whose bench holds a schematic cell, so these rows say so too. No
figure is from the model, which is not built. "Not measured" means that the part is not
built, or that a run gave no figure; each unmet row is open in `signoff/pending` with its
reason. The detector is not signed off.

CI status of this release: the clean-clone `.ci/run` of commit 56bbd7b (the table below),
with an empty HOME, took 110 CPU-minutes (6530 s user, 78 s sys) and 17.1 minutes wall on
8 cores, inside the budget of 150 (on a 2-core machine about 55 minutes). Both
configurations ended SIGNOFF OPEN: everything that failed is in `signoff/pending`. The
later commits change documents and comments only. No whole-chip run stopped in it, so
the rows over the 20 mismatch samples are measured and met. The clean-clone `.ci/run` of
one of those later commits, f6564c5, on a slower machine (8 cores) passed with the same
verdicts and open items but took 284 CPU-minutes (16,895 s user, 159 s sys; 44.7 min
wall), over the budget of 150: a lone `mintap` run at tt took 400 s there. On a 2-core
machine of that speed CI would run past its 120-minute stop; cutting the whole-chip runs'
cost is open in `signoff/pending` (ci_budget).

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

## Using it

- `make` draws the leaf schematics' netlists and runs the typical-corner demo: the trim
  search, then ten 1 mV taps, printing detections and latencies and writing
  `doc/detect_tt.png` (it installs matplotlib with pip if it is missing; about 2 minutes of
  one core).
- `make test` runs what CI runs: the tests of the benches' own measurement code and of
  the schematics, then `signoff run` on every configuration in `signoff/`, then prints the
  open items of `signoff/pending`.
- `make crossings` (outside CI) runs each block's shortest bench once at the crossed
  corners of `benches/sweeps/crossings.toml` (ss and ff at 1.14 V and 70 C, ss at 1.26 V and
  0 C, tt with wcs and bcs passives) and records every result, failures too, in
  `doc/crossings.md`.

The project needs the `signoff` command (the project's tested sign-off tool, installed on
its machines), ngspice with the kit's OSDI models, OpenVAF (it compiles the benches' step
guard, `benches/va/stepguard.va`), xschem, Magic (it draws the core from
`layout/neo_core.tcl`, and `signoff extract` reads it), and the IHP SG13G2 kit under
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
| `tests/` | tests of the benches' own scripts and of the drawn schematics; `tests/faults/` holds the planted faults, each a patch applied to a copy |
| `doc/` | datasheet, design notes, design review table, plots |
| `layout/` | the drawn core, `neo_core.tcl` (Magic, the kit's device generators); `make layout` writes build/layout/neo_core.gds, judged by `signoff/neo_core.toml`; `layout/reduce.py` merges the parallel units of its extraction for the whole-chip benches. The kit's latch-up rule LU.b and its wide-metal spacing rules are judged by signoff's DRC with the kit's KLayout deck; the project writes no rule script of its own |
| `rtl/`, `model/`, `flow/` | the trim logic, the real-number model and the logic's flow: not built yet (see `signoff/pending`) |
