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
body-and-gate multiplier), with a low-pass ahead of the operator and a trimmed threshold.

## Block diagram

```
 bench pad model                    sortapsense (analog top, spice/sortapsense.spice)
 Vs --||-- PAD --+--> lna (ota + lna_fb) --x--> lpf (2nd order, ~1.5 kHz) --xf--+
     100p        |    Cin 20 pF, Cf 320 fF, pseudo-resistors                   |
             2.2M|                        +------------------------------------+
 TAPIN--TG--Ct---+ (TEST_EN)              +--> diff1 --x'--+--> mult1 gate+body: x'*x' ---+
                                          |                +--> diff2 --x''--> mult2 gate  |
                                          +-----------------------------------> mult2 body |
 IREF --> bias --> bias currents, VCM, VPR         sub: Ipsi = I(mult1) - I(mult2) <-------+
                                                              |
 C4..C0 --> idac: Ith = Iu*(4 + CODE), less 2 Iu while DET is high --> comp --> DET
 (neo_core = diff1, diff2, mult1, mult2, sub)
```

## Results

The table of results is filled from the latest whole run of `signoff run` (see `docs/datasheet.md`).

## Using it

- `make` draws the leaf schematics' netlists and runs the typical-corner demo: the trim
  search, then ten 1 mV taps, printing detections and latencies and writing
  `docs/detect_tt.png` (needs `pip install matplotlib`).
- `make test` runs what CI runs: the tests of the benches' own measurement code and of
  the schematics, then `signoff run` on every configuration in `signoff/`, then prints the
  open items of `signoff/pending`.

The project needs the `signoff` command (the project's tested sign-off tool, installed on
its machines), ngspice with the kit's OSDI models, xschem, and the IHP SG13G2 kit under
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
| `docs/` | datasheet, design notes, design review table, plots |
| `rtl/`, `model/`, `layout/`, `flow/` | the trim logic, the real-number model, the drawn core and the logic's flow: not built yet (see `signoff/pending`) |
