# sortapsense: design notes

Each design failure met while building the detector, with its cause and its fix, newest
block last. Figures name the run that showed them; all are from schematics (estimated
wire and bottom-plate loads) unless said otherwise.

## Amplifier and bias, first pass

- **Gate leakage of the input pair is 100 to 1000 times DR7's budget.** Cause: the kit's
  thin-oxide PMOS passes 0.3 to 0.5 pA per um2 of gate at the input pair's bias (PSP model,
  tt; 58 pA for 100u/2u at 1 uA, measured in a scratch sweep of single devices), and its
  .noise gives that current shot noise. A noise current i_n at a summing node refers to the
  input as i_n/(2 pi f Cin), so 200 um2 a side would give about 55 uVrms from 1 Hz. Fix:
  the input area is traded between this shot noise and 1/f noise (second pass); DR7's
  0.1 pA is not reachable with sg13_lv devices, which the specification requires.
- **The leakage sets the pseudo-resistance unless its direction is fixed.** Cause: gate
  current into a summing node must leave through the pseudo-resistor. Fix: the summing
  nodes' common mode floats until the pseudo-resistor's forward part carries the leakage;
  its reverse part, set by VPR against the output common mode, alone sets the feedback
  conductance, so fL follows the bias replica and not the leakage.
- **VCN from one low-Vt NMOS diode put the folding nodes at 0.11 V** (sinks in triode, CMFB
  saturated). Fix: two stacked diodes, VCN 0.65 V, folding nodes at 0.39 V.
- **VCM 15 to 130 mV low** from a starved diode stack (w 0.5 um, l 10 um). Fix: w 4 um,
  l 2 um; VCM within 0.2 mV of VDD/2 at tt and ff_hot.
- **Output common mode 60 mV off** because the CMFB could not supply enough top current
  through PMOS mirrors with large VDS errors. Fix: the fixed top source went from 2 units
  to 1 and the CMFB-controlled part from 3 to 5 (14 mV off).
- **No DC operating point once the pseudo-resistor is weak enough for 4 Hz:** ngspice falls
  back to a transient operating point, which voids .ac and .noise. First-pass workaround: a
  stronger pseudo-resistor (fL 13.5 Hz at tt, 18.9 Hz at ff_hot); the second pass takes it up.
- **Bias mirrors copy 20 to 55% high** with the user's diode near 0.8 V (no cascode, 5 nA
  units). Fix (second pass): cascoded outputs.
- **ngspice cannot address a bus-named device's parameters** (`@...xm1[0]...`). Fix: ig_pa
  is read as the pseudo-resistor's drain current, which at DC equals the input pair's gate
  current on that side.

## Amplifier and bias, second pass

- **No DC operating point (cause found).** The kit's 55 mOhm series resistor in each
  cap_cmim instance, with Cin drawn as m=200 units, put about 3600 S at the summing node
  beside the pseudo-resistor's 0.1 nS; rounding then exceeded the voltage tolerance. Fix:
  Cin and Ct each drawn as one instance; the operating point converges with no nodeset.
- **Gate-current noise dominates the noise row.** PSP gives the source- and drain-side
  gate currents separate shot noise; they flow in opposite directions, so the noise follows
  the sum of their magnitudes (about 0.3 pA per um of width at 27 C, 1 pA/um at 70 C), not
  the small net current. The pseudo-resistors add 1/f and shot noise of the leakage they
  carry. Fix so far: Cin and Cf doubled together (40 pF, 640 fF; gain kept, summing-node
  noise halved) and the input pair sized at the flat optimum. The row stays unmet: 25 uVrms
  at tt against 10 (analysis in the datasheet).
- **Bias copies 20 to 55% high.** Fix: stacked NMOS cascodes, the cascode diode in IREF's
  path; 1u/8u units sat at VGS = 58 mV at ff_hot (copy 12% high): 0.3u/40u units.
- **VCM stack starved at ss_cold** (0.3 nA; the replica's load pulled VCM 22 mV low). Fix:
  two long PMOS diodes at about 10 nA.
- **Replica current 5x off** from one narrow long mirror device. Fix: a chain of 20
  identical units in series (250 pA).
- **Net gate current of the input pair changed sign at ff_hot** with its well on the
  source, so leakage would have set fL. Fix: n-well at VDD.
- **VPR rose above VCM at 70 C:** the replica's drain-junction leakage (300 pA) exceeded
  its current with w = 0.5 um. Fix: w = 0.15 um for the replica and the pseudo-resistors.
- **Folding nodes at 0.09 V** (sinks in triode). Fix: VCN diode 0.3u/20u; nodes at 0.17
  to 0.21 V over the corners.
- **CMFB phase margin 45.8 deg** with 2u/2u sense pairs. Fix: 0.5u/8u; 50 to 54 deg.
- **lna_noise took sqrt() of inoise_total**, which ngspice already gives in Vrms. Fixed.
- **The test capacitor Ct was lost** when Cin was redrawn as one instance, so the 70 mV
  test tap on TAPIN reached nothing and the trim search kept no bit (seen in the whole-chip
  search at tt). Fix: Ct and its dummy restored, 400 fF = Cin/100.


## Amplifier noise, second and third attempts

Figures are from `lna_noise` at tt / ss_cold / ff_hot; contributors are from .noise with
one summary point per frequency, each source's output density divided by the gain and
integrated from 1 Hz to 7 kHz, and are given as shares of the noise power (both sides).

- **Second attempt: 16.3 / 14.4 / 20.6 uVrms** (first attempt 25.4 / 18.2 / 38.3). Change:
  Cin 80 pF, Cf 1.28 pF and Ct 0.8 pF (gain kept), the pseudo-resistors 0.15u/60u with
  the replica at 300 copies of them (fL 5.8 to 6.9 Hz), and the input pair's well on its
  common source. The well alone is worth 0.7 / 0.2 / 2.6 uVrms: the net gate current falls
  from 6.2 to 4.0 pA at tt and from 6.6 to 0.1 pA at ff_hot, where it keeps its sign by a
  small margin. What remains: the input pair, 64 / 64 / 77% (its 1/f at tt and ss_cold, its
  gate-current shot noise at ff_hot); the pseudo-resistors' shot noise of the net leakage
  they carry, 13 / 11 / 4%; the folding sinks and the CMFB-controlled top sources, 9% each
  at tt and 7 to 11% elsewhere.
- **Third attempt: 15.0 / 13.3 / 19.3 uVrms.** Change: the OTA's loads at four times the
  area with their W/L kept (NMOS units 2u/20u, PMOS units 2u/8u; every unit of a kind
  changed together: a first try that changed only the sinks and top sources, on the old
  1u/10u and 1u/4u diodes, put the output common mode at 84 mV, because the copies moved
  with the length). The first version, CMFB-controlled top sources of 5 units of 2u/8u,
  left the CMFB loop 35 deg of phase margin: the CMO diode's pole fell with the gate area
  on it. Fix: 3 controlled units and 2 fixed (150 and 200 nA at balance, the CMFB's range
  0 to 300 nA), phase margin 55 to 57 deg. The loads fall from 7.9 to 4.8 uVrms at tt. What
  remains: the input pair, 75 / 75 / 88%; the pseudo-resistors, 15 / 14 / 4%; the folding
  sinks, 5 / 5 / 3% (about 40% of it their channel thermal noise).
- **Why the floor is where it is.** The pair's 1/f noise alone is 10.9 uVrms at tt. Its 1/f
  power falls as 1/W and its gate shot power grows as W, so the width of the first attempt
  is near the optimum of ff_hot (the best width there is 0.85 times it, 1.5% lower power),
  where the pair alone gives 18 uVrms. The gate shot part falls as 1/Cin^2: 10 uVrms would
  take about 150 pF of Cin a side, or input devices with less 1/f noise or leakage.
- **The gate current's sign has little margin at ff_hot.** With the well on the source the
  net gate current there is 0.29 pA (third attempt); over 30 mismatch samples of `lna_ac`
  at ff_hot it stays positive on both sides, but falls to 0.014 pA (sigma 0.21 to 0.25 pA),
  and fL spreads from 2.8 to 9.2 Hz. A larger population may change its sign in some
  samples. Fallback if a mismatch row is added: the well at VDD (6.6 pA at ff_hot) at 2.6
  uVrms more noise there.

## Low-pass and differentiators

- **A loop of two integrators** (the X node and a high-gain amplifier output) was marginally
  stable. Fix: a low, ratio-set gain from a cross-coupled load, plus a source-follower pole.
- **Output common mode servoed to VCM** made the gain depend exponentially on device
  voltages. Fix: the CMFB holds the X nodes' common mode; the output common mode is set by
  the devices (0.29 to 0.62 V over corners), which the AC-coupled multipliers accept.
- **The kit's low-Vt NMOS put the load nodes at 54 mV at ff_hot**, below 4 UT. Fix:
  narrow, long loads (0.15/60 um); the nodes sit at 0.13 to 0.30 V.
- **Pole Q of 1.4 to 1.7 with peaking.** Fix: a lower gain ratio and a larger own output
  capacitor.
- **The lpf's own noise exceeded the budget** (its second amplifier, band-passed to the
  output). Fix: tail currents split 4/16 nA toward the second amplifier.
- **Differentiator pole 4.66 kHz, under the 5 to 10 kHz plan:** x'' noise tracked the pole
  (1.3 mV at 5.1 kHz, 1.17 mV at 4.66 kHz); meeting both needs about 2.5 times the power in
  DIFF1's input pair and the lpf's second amplifier. Kept at 4.7 kHz; the trim takes out
  the psi it costs.
- **lpf linearity 1% THD at 142 mV (500 Hz)**, short of 200 mV: the follower's input error
  near fc is a fixed fraction of the signal. Taps reach 63 mV; hum at 60 Hz distorts 0.08%.
- **Tian probe orientation** first gave a wrong loop gain. Fix: checked on a known loop.

## Multiplier, subtractor, DAC and comparator

- **Anti-series pseudo-resistors could not carry the quads' gate tunnelling** (5 to 60 pA),
  so the gates floated 0.3 V high and the tail left saturation. Fix: a forward bias diode
  from each gate to the gate level carries the leakage, with an anti-parallel reverse diode
  for recovery; the wells likewise from the common source.
- **Bias diodes with L = 20 um passed fA at ss_cold** and the operating point failed. Fix:
  W/L = 1/4.
- **K at the pins was 1.9 uA/V2, not about 8** (small body coefficient, 0.8 gate coupling,
  0.63 well divider), so the trim tap's psi was a fifth of the code-8 threshold. Fix: tail
  from 100 to 300 nA and quads from 10/10 to 20/5 um (deeper weak inversion, less gate
  current): 6.1 uA/V2 at tt.
- **At ff_hot no code detected the trim tap** (first whole CI run: code 0 at ff_hot). Cause:
  the 0.7 mV tap gives 3.5 nA of psi at ff_hot and 9.4 nA at ss_cold (`neo_tran`), and the
  lowest rising threshold, 4 Iu with Iu = 0.67 nA, plus the comparator's offset of about
  1.3 nA, was above it. Fix: Iu = 0.5 nA (IU's diode of 20 units), which puts the trim
  points of the three corners at about 4 + CODE = 8 to 21, inside 4 to 35.
- **idac NMOS switches tunnelled about 0.4 nA/um2 into ITH** with the gate at VDD. Fix:
  PMOS switches driven by inverted bits.
- **The subtractor's output slope (about 10 nA/V at IPSI)** gave +3.5 nA systematic at
  0.3 V. Fix: the comparator senses IPSI with a PMOS at the subtractor diode's current
  density, so it trips near where the mirrors balance.
- **Resting Ipsi offset 0.97 nA sigma** (20 samples at tt, before the current was tripled)
  against the 0.4 nA budget: the subtractor's NMOS mirrors dominate (the kit's NMOS
  mismatch is 3.9 mV um). Left open: the trim takes it out as DC; the hum rows over 20
  mismatch samples judge what remains.
- **Whole-chip transients stopped with 'timestep too small' (node IREF)** near DET's edges,
  at every corner, in trim trials, bisections and the ten-tap run (first whole CI run).
  Cause, found by replacing one part at a time in a one-tap run that failed the same way:
  the bias block made the replica current (250 pA) with 20 mirror units in series on the
  mirror gate line, each at only a few mV of VDS; Newton stopped converging there when the
  comparator's edges moved the gate line. Replacing that chain by an ideal sink removed the
  failure, and so did a two-stage unit mirror (5 nA, then 1:20 by PMOS units), in which every
  device is in saturation: that is the fix. On the way, 200 fF on the comparator's bias nodes
  (NB, IB), 1 pF on the bias block's gate lines and current steering of every DAC unit
  (no floating unit drain) were added; each only moved the failure in time, and they stay
  as ordinary good practice. The failure still came back in some trials at 5 us steps
  (a trim trial at tt and ss_cold); with ideal DAC switches it vanished, and with the step
  capped at 2 us it passed every variant tried (three option sets at 2 us and at 1 us).
  Whole-chip transients therefore cap their step at 2 us, which makes a 7 ms trial cost
  about 45 s of one core: CI's time grows with it (design review DR9). Left open: the
  device-level cause inside the DAC's switching.
- **The whole chip had no DC operating point with reltol = 1e-4** (gmin and source stepping
  failed, the transient fallback left nodes unsettled). Fix: signoff's default tolerance
  (reltol = 1e-3) with method = gear; dynamic gmin stepping then converges.

## Whole-chip convergence at DET edges (second investigation)

We looked for the device-level cause of the 'timestep too small' stops with scratch sweeps
outside the repository (not committed). Each run was the chip bench with one 1 mV tap at
3.000 + 0.069 k ms (k = 0 to 15), code 8, simulated to 2.5 ms after the peak, at each of
the three corners, with the header and cells that `signoff sim` composes. A comparator-only
deck (comp and idac, IPSI fed by a triangular current, 16 ramp rates a corner) served for
faster trials. The figures below count the runs that stopped.

| variant (whole chip, 48 runs) | step cap 10 us | 5 us | 2 us |
|---|---|---|---|
| as committed | 14 stopped | | 1 stopped |
| idac's HYS input held at VDD (hysteresis loop open) | 0 | | |
| hysteresis units switched at their gates, no series switch | 4 | | |
| the same with an antiphase dump pair on IU | 5 | 4 | 17 (16 of them at ss_cold, see below) |

- **What the stops are.** The run's last time point takes about 1400 Newton iterations (14
  attempts), so the step is cut by 8 until it falls below ngspice's minimum. The node named
  in the message is only the first node checked (IREF in the chip, IU in the comparator
  deck). Nine stops in ten come at DET's falling edge, with X at the Schmitt's upper trip.
  After a 10 us step the last accepted point lies on the fold, with DET between the rails.
- **What is ruled out.** Each of these left 4 to 16 of 48 comparator runs stopping, or 3 to 12
  of 24 chip runs: wire loads on every comparator and DAC node (1 to 5 fF), 50 fF on X,
  1 um instead of 20 um switches, smooth 1 us edges on the switch gates, switch models
  without gate current or without GIDL, no Schmitt feedback devices, no DET buffer,
  itl4 = 100, maxord = 1, gmin = 1e-10, KLU or Sparse, pivrel, chgtol down to 1e-17,
  newtrunc. ngspice ignores a delmin option.
- **Where it sits.** The current fed back by the hysteresis units is needed (an ideal
  current in its place stops 0 to 1 of 48 comparator runs), and the PMOS steering switches
  in series with it make most of the stops. Gate-switched units cut the chip's stops at
  10 us from 14 to 4 or 5 of 48. They are not committed because the residual is still too
  high for runs with tens of edges. Also, with them the DC operating point fails at ss_cold,
  as it does with the loop held open. The transient fallback then stops every ss_cold run at
  10.8 us under the 2 us cap.
- **Next.** Find why the ss_cold operating point fails with the hysteresis units off the
  steering switches (gmin and source stepping both fail there). Then find the residual stops
  at 10 us, which need the hysteresis loop closed.

## Whole-chip convergence at DET edges (cause found)

- **What fails.** A scratch Verilog-A probe (not committed) that draws no current and
  prints its terminal voltages at every load showed each Newton iterate of a stopping
  run. The failing step is the first one that spans a DET edge (10 us in the one-tap runs
  above). Its iterates send X, DET, P1 and N1 beyond the rails (DET to 7 V in the third
  iterate), then HYS and HB; once the hysteresis switches' gates are far outside the rails,
  the switches drive amperes into ITH and IPSI, which reach 1e12 V, and the solution turns
  to NaN within 100 iterates (ngspice 45 allows 100 a step, whatever `itl4` says). ngspice
  starts every retried step from the last iterate, so each retry at one eighth of the step
  starts from NaN, down to 1.25e-17 s; the node it names is only the first one it checks.
- **The device-level cause.** The kit's PSP transistors run in ngspice as compiled
  Verilog-A (OSDI) without any voltage limiting (no `$limit`), where ngspice's own MOS
  models limit each Newton step. A regenerative edge taken inside one long step (Schmitt
  snap and hysteresis switch together) is then a Newton step across a fold with nothing
  to stop it. With HYS held, or an ideal bounded hysteresis current, the same step
  converged; that is why the second investigation localised the stops to the hysteresis
  path. The circuit is not at fault, and no circuit change tried removed the stops.
- **Fix (bench).** Every whole-chip bench includes a step guard (`benches/va/stepguard.va`,
  compiled by `make osdi`, loaded by the configuration's `[spice] osdi`): steps are at
  most 1 us while the comparator's X or DET is between 2 mV and VDD - 0.1 V, or IPSI within
  0.15 V of its trip; elsewhere the decks cap them at 10 us. A first guard on X and DET
  alone, from 20 mV, let one start-up run at ss_cold stop: IPSI fell through its trip
  within one 8 us step while X sat below 20 mV; hence IPSI's window.
- **Result (scratch sweep of 48 one-tap runs, schematic).** 0 of 48 stopped with the guard
  and 10 us steps, against 14 of 48 without the guard and 1 of 48 with every step capped
  at 2 us. All 63 DET edges lie within 2.0 us of the 2 us run's. CPU for the 48 runs: 561 s,
  against 1357 s at 2 us. In the whole `signoff run` (working tree of this change, 8 cores:
  21 min, 149 CPU-minutes against 417 before), every whole-chip run at the three corners
  finished, and 3 of the 20 mismatch samples of `mintap` at tt stopped in a bisection.
- **The residual.** The probe shows the cause in those samples: Newton at a 1 us step, and
  in another run at a 5 ns step that ngspice chose itself, bounces across the Schmitt's
  snap, which regenerates in tens of ns. A third window bounding the step to 2 ns while
  DET is between 3 mV and VDD - 3 mV ran those two samples through and stopped none of the
  48 one-tap runs (795 s), but in the whole run it stopped the ten-tap `detect` run at
  ff_hot and another mismatch sample, at 231 CPU-minutes: it was not kept. Left open:
  Newton through the snap itself. Next: slow the Schmitt's regeneration (a current-starved
  Schmitt, which also bounds its crossover current while X moves slowly), so that a
  bounded step follows the snap.
- **Operating point at ss_cold.** At some codes (14 in the first trim search at ss_cold),
  and at most trial codes of some mismatch samples at ss_cold (3 of 20 at tt), the DC
  operating point fails. Probed: Newton from zero diverges to NaN in three iterates, for
  the same reason; dynamic gmin stepping then reaches the solution but cannot finish,
  because IPSI (the high-impedance node where two currents meet) moves by about 0.5 mV between iterates
  against a tolerance of 0.24 mV, while the amplifier's outputs, whose DC bias comes
  through the pseudo-resistors, move by 0.2 mV. `noopiter`, more gmin or source steps,
  `itl1 = 500` and node sets on the comparator's logic each failed at some code.
  ngspice's fallback, a 10 us transient from zero, left IU, ITH and the chain unsettled
  (X and the amplifier's outputs near 0 V); a 3 ms fallback in 10 us steps stopped
  ('timestep too small') inside a transient's operating point, though not as a lone `op`.
  The decks now set the fallback to 3 ms in 1 us steps (`optran`): IU, ITH, IPSI and the
  outputs then settle; the amplifier's summing nodes stay near 15 mV (their bias comes
  through the pseudo-resistors, tens of ms); a trial started that way was not compared
  with one started from a true operating point. Left open: an operating point that
  converges at every code without the fallback.

## Whole-chip convergence at DET edges (third investigation)

- **The retry from NaN is ngspice's.** ngspice's OSDI interface evaluates every device at
  the last iterate (`prev_solve`, its CKTrhsOld) and has no prediction for a retried step,
  where its own MOS models predict from their stored states. Once a step has run to NaN,
  every retry starts from NaN. The bench can only keep the first attempt from diverging.
- **A current-starved Schmitt does not mend it.** Two scratch variants of comp were run on
  the three stopping cases (mismatch samples 3 and 19 at tt, re-run alone): a Schmitt with
  starved head and foot (10 nA) and weak feedback devices, and a starved inverter with no
  Schmitt. Both still stopped in one or two of the three cases, and both moved the
  thresholds (one case no longer detected its tap). They were not kept.
- **Cause of the residual.** X falls steeply once IPSI passes about VDD - 0.56 V and then
  slews at up to 1 V/us: in a 1 us step it crossed the Schmitt's whole input range. At a
  DET edge after that, the Schmitt leaves its rail slowly over 1 to 2 us (a 1 mV tap's
  edge at tt, probed) and then snaps in tens of ns, inside one 100 ns step. A code
  change stepped at a stop was solved in one 10 us step in which the kit buffer and the
  idac switched together, and one run at ff_hot stopped there.
- **Fix (bench).** The step guard now bounds X to 100 ns from 0.1 V to VDD - 0.2 V and to
  1 us from 2 mV to VDD - 0.1 V; IPSI to 1 us from VDD - 0.6 V to VDD - 0.4 V (it was
  VDD - 0.7 V, which held low codes at 1 us through the whole blank). The code and TEST_EN
  inputs of the buffers ramp over 1 us, 30 us after the stop that moves them, with 100 ns
  steps around the ramp (`benches/inc/code.inc`). A guard on DET at 10 ns from 1 mV off
  either rail was tried: DET at rest sits inside such a window, and one run took over
  5 minutes for 30 ms, so it was not kept.
- **Result (schematic).** The three stopping transients of samples 3 and 19, re-run alone,
  ran through. With the protocol
  below, `mintap` at tt and at ff_hot each stopped once (at a DET edge and at a code
  change) before the code ramp and the X bands; after them, `mintap` at the three corners,
  `hum` at tt and `detect` at ff_hot ran through, and so did a whole run (3 corners,
  20 samples).
- **One more stop, after the amplifier's noise attempts.** With Cin 80 pF and the extracted
  core, mismatch sample 3 stopped at 47.76 ms, at a DET edge in the bisection. Fix: steps
  of at most 10 ns once DET is 20 mV off either rail (DET at rest sits closer to its rail,
  so the band costs nothing between events). Sample 3's run, cut at 50 ms, then went
  through that edge.
- **Still open.** In the whole run with that band, mismatch sample 5 stopped at 73.016 ms,
  at the falling DET edge of the first of the three 1 mV taps. Probed (its run cut at
  74 ms, every comparator node saved): DET was leaving its rail at about 1.6 V/us, X and
  IPSI nearly still. ngspice took steps of 10 ns, then 1.25, 2.5 and 5 ns, and then
  failed every retry down to 1.25e-17 s. A shorter step is therefore not the mend for this
  edge; left open, with the sample's rows pending.
- **The extracted core in the whole-chip benches.** With neo_core's extracted netlist in
  place of its schematic, a `detect` run at tt took 235 s against 187 s, and the whole run
  (with the noise attempts) 154 CPU-minutes, over the CI budget of 150 for all of CI. The
  whole-chip benches stay on the schematic core for now (pending `drawn_core`).

## Trim search and measurements in one transient

- **Why.** Release 1 ran each trial of the search and each bisection step as a transient
  of its own, each from an operating point that needed the 3 ms fallback: 18 operating
  points and about 115 ms of transient in one `mintap` run, and a CI run of 145
  CPU-minutes. Now the search runs as the trim logic will run it (the plan's 30 ms
  protocol) and the bench's measurements follow in the same transient, moved on by
  ngspice's `stop when`, `alter` and `resume`. A `mintap` run simulates 135 ms and takes
  about 230 s of one core (8-core machine, loaded).
- **The search now finds lower codes.** With five test taps 5 ms apart, each tap leaves a
  small negative tail at x (the amplifier's 4 Hz high-pass integrates the tap's area):
  -0.75 mV after the first, -2.8 mV after the fifth, against a 41 mV tap at x. The tail
  lowers -x*x'' at the next tap by a few percent, and the trial at code 8 at tt, which
  passed with its own operating point, now misses by a few mV of IPSI. The search gives
  4 at tt, 10 at ss_cold and 0 at ff_hot (8, 15 and 0 before). This is what the chip
  does under the production protocol, so the figures are kept as measured.
- **PAD's level.** The pad model's source was pre-shaped for a fixed 44 pF load, which
  left PAD's peak 7% high at tt and 18% high at ff_hot. The source is now pre-shaped from
  the chip's own input current (`benches/inc/pad.inc`): PAD's measured peak is the stated
  level within 0.01% at the three corners.

## Trim range, first attempt

- **What failed.** With the search in one transient, the codes found were 4 at tt, 10 at
  ss_cold, 0 at ff_hot and 0 to 11 over the 20 samples, 5 of them at 0, the range end
  (full run of this change, before the fix). Sample 4's smallest tap after trim was
  0.862 mV, over the 0.85 limit, and ff_hot's 1.0125 mV.
- **Fix tried.** Iu from 0.5 to 0.3 nA (33 diode units in idac in place of 20), so that
  the same thresholds sit at higher codes. `signoff sim` of `mintap` at tt and ff_hot and
  of five samples: code 10 at tt, samples 1 and 2 from code 0 to 3 and 4, sample 4 still
  at 0 but its smallest tap 0.825 mV (met); ff_hot still ends at code 0, at 0.9375 mV.
  The hysteresis falls to 0.82 to 0.85 nA (own row, at least 0.5).
- **What remains.** At ff_hot, `comp_tran` puts the rising threshold 2.0 nA above Ith
  (1.0 nA at tt), while the test tap gives about 3.5 nA of psi there (`neo_tran`), so
  even code 0 (4 Iu = 1.2 nA) is too high. Both causes are in the plan's review: the
  differentiators' reference diode below 4 UT at ff_hot, which lowers tau, and the
  comparator's offset against the real subtractor (design review DR14, DR15).

## Hum over mismatch

- **What failed.** In the clean-clone CI run of bfa27c0, mismatch sample 11 gave one DET
  pulse from the two cycles of 3 mV hum after its search had trimmed to code 20 (Iu
  0.3 nA). The other 17 samples that finished, and the three corners, gave none. In the run
  before Iu was lowered, every sample gave none.
- **Cause.** Not found yet. The hum's own psi is about 1.2 nA at tt, and this sample's
  offsets add to it. The finer Iu lets the search set the threshold closer to the test
  tap's psi, which may leave less margin above the hum in this sample. The row
  `hum_mismatch` stays open.

## Drawn core

- **Narrow devices from the generator failed M1.b and the metal areas.** Cause: on a
  0.15 um device the source and drain contacts sit in dogbone pads, and the generator's
  full-length gate contacts come within 0.16 um of their metal (M1.b, 0.18 um); the pads'
  Metal1 (0.063 um2) and Metal2 (0.116 um2) are under M1.d and M2.d. Fix: gate contacts on
  the middle half of the gate (polycov 50, viagate 50, full_metal 0) and both pads widened
  outward by 0.45 um.
- **Every MIM top plate was open in LVS.** Cause: Magic cuts TopVia1 (0.42 um) only inside
  a via5 area with a 0.1 um border, and a 0.42 um via5 gave no cut. Fix: via5 drawn 0.62 um.
- **The multiplier quads failed LU.a.** Cause: with 20 um of gate width, the top of each
  device was more than 20 um from the n-well tie strip below it. Fix: a second tie strip
  above every group taller than 18 um.
- **The capacitor generator stops at 30 um a side**, below the multiplier's 52 and 31 um and
  the differentiator's 31 um. The kit's own limit is the MIM area (Mim.g, 5625 um2), so the
  generator is called with wmax and lmax of 75 um; the sizes are drawn as in the schematics.
- **The multipliers' coupling capacitors have their top plates on the pins.** The schematic
  lists GP and BP first, which LVS reads as the top plate, while its estimates put the
  bottom plate on the pin side. The layout follows the netlist. Magic extracts only tens of
  fF from each Metal5 plate to the substrate, far below the 10% estimate, so we left the
  order as it is.

- **The extracted core gives 12% less psi than the schematic** (21.0 against 23.8 nA at tt,
  `neo_core_tran`). Cause: mostly the coupling between the multipliers' inner nets (BN_I to
  BP_I 50 fF, GN_I to GP_I 34 fF, gate to well 23 to 29 fF), which run beside each other in
  the channels. Dropping only those couplings from the extracted netlist gives 23.1 nA.
  Risers at 2 um pitch instead of 0.6 um gained 1% for 12% more width and were not kept.
  Left open: a grounded track between the P and N inner nets of each multiplier.

## Drawn core, second pass

- **The extracted core gave 68 to 70% of the schematic's psi** (18.1 against 25.9 nA at tt,
  9.9 against 14.3 at ff_hot, scratch runs of the first
  pass with this release's leaves). Cause: wiring capacitance alone. Without any wiring
  capacitance the extracted netlist gives 26.0 nA at tt, and without only that of the
  multipliers' inner nets 25.3 nA. Those nets carried 350 to 460 fF each, 196 fF of it
  between BP_I and BN_I and 107 fF between GP_I and GN_I. Fix: explicit track orders with
  VSS shields between P and N, and the inner nets' risers beside the quad instead of right
  of the leaf. The extracted psi is now 90.0 to 91.6% of the schematic's (clean-clone
  run of 82d256f). The rest is mostly the inner nets' capacitance to their shields (190 to
  250 fF a net), along tracks that still span the whole leaf; shorter tracks need the
  diodes and CG beside the quad in both directions, which is not drawn.
- **LVS found the quad devices at twice their width.** Cause: the halves kept the full
  device's 20 um in the size table, so each pair merged to 40 um. Fix: 10 um a half.
- **The planted layout fault stopped applying.** Cause: its patch's context was the first
  pass's script. Fix: both fault patches were regenerated against the new script and the
  changed `mult.cell`; the layout fault now exchanges the halves M1A and M3A.
- **The multipliers' coupling capacitors had their plates reversed** (DR33). The
  schematic now puts each top plate on the inner node and the bottom plate, with its
  parasitic, on the driven pin, which is what its estimates assumed. CG, CB and CD are
  drawn as two units a side for a common centroid, so the schematic lists them as m=2 of
  half the width. Their extra perimeter adds 0.5 to 1.9% of capacitance; the schematic's
  psi at tt rose from 25.9 to 26.2 nA.
- **Area is 0.316 mm2 against a target of 0.08** (clean-clone run of 82d256f). The MIM
  plates alone need 0.044 mm2 (two differentiators 0.029, two multipliers 0.015) and,
  with the kit's enclosure and spacing, about 0.05; the devices' own boxes need 0.014.
  Rows of small devices each carry a channel several times their height, and the long
  narrow devices (0.15 um wide, 60 to 200 um long) set each leaf's width. Devices and
  capacitors side by side therefore need well over 0.08 mm2 at the schematic's sizes; the
  target is only in reach with the devices drawn under the capacitors, shielded by the
  Co units' VSS plates or a Metal4 plane at VSS, and the five leaves in a two-dimensional
  plan. Neither is drawn yet.

## Drawn core, third pass

Figures from the extracted layout, `signoff run signoff/neo_core.toml` on the commit that
drew it (567a753; 8d92860 changed only the pending list and the picture, and gave the same).

- **The capacitors now sit over the devices.** Each leaf's capacitor deck lies over its
  own device deck, with a Metal4 plane at VSS under the plates that are not at VSS. Co,
  CD and the dummy units shield with their own VSS plates. The leaves sit in three bands:
  the differentiators, the top channel with the multipliers, and the subtractor.
- **The Metal4 shield failed Slt.c.M4** (Metal4 wider than 30 um needs a slit). Cause: one
  plane under a row of 32 and 53 um tall plates. Fix: strips up to 25 um tall with 0.6 um
  gaps, each tied to every VSS riser.
- **With the capacitors over the devices the extracted psi was still 90.3% at tt.**
  Without the wiring capacitance of the multipliers' inner nets it gives 99.2%. Of the
  1.88 nA lost at tt, 1.04 nA comes from MULT2's well nets.
- **The inner nets carried 145 to 187 fF each.** The Metal4 tracks from CB and CD crossed
  the whole leaf. Fix: CD and CB next to the inner nets' risers (BP_I from 187 to 153 fF,
  90.8%) and an empty track on each side of every inner net in the quad channels, the
  capacitor channel and the risers (91.7%). A third empty track gained nothing.
- **The shield plane over the quad added about 17 fF to each well net.** Fix: the plane
  starts at the first unit whose bottom plate is not at VSS. The extracted psi is now
  92.8 / 93.9 / 93.3% of the schematic's at tt / ss_cold / ff_hot (row 95 to 105, open).
- **What remains on the inner nets** is 111 to 126 fF each, 52 to 72 fF of it to VSS and 12
  to 15 fF from each gate net to each well net inside the quad.
- **Two empty tracks beside every inner net shorted XP to VSS in extraction.** The cause
  was not found; one empty track is kept, and LVS matches.
- **Area is 0.157 mm2 against 0.08** (0.316 in the second pass). The capacitors add no
  area now, but the device decks are taller than the capacitor decks over them: the
  differentiators take 270 x 96 um under 85.6 um of capacitors, the multipliers 230 x 103
  under 71, and the subtractor, which has no capacitors, 547 x 49. Every device row
  carries its own channel and margins, and the 180 and 200 um devices set the leaves'
  widths. Rows that share their channels would be needed to go further; they are not
  drawn. Three passes are now recorded for this row.

## Headroom and bias, second pass

Figures from `signoff sim signoff/sortapsense.toml headroom` (chip operating point taken
from a transient after 25 ms of rest) and the block benches, schematic netlists, in the
runs of this change.

- **The bias cascodes MCM1/MCM2 were in triode at ss_cold** (42 mV of VDS against 98 mV of
  VDSAT, design review DR17). Cause: the multiplier's replica MR sat in series with the IB
  pin and put that pin two VSG below VDD. Fix: the IB pin is now the tail mirror's own
  diode, one VSG below VDD, and the gate level GL comes from a separate 1 nA replica
  branch (MRT, MRD, MRS, MR). The cascode margin is 392 / 221 / 581 mV at tt / ss_cold /
  ff_hot.
- **DIFF's reference diode MNB sat at 2.6 UT at ff_hot** (DR25), so its copies ran 8% high
  and tau fell. Fix: 0.15u/180u for MNB, MTG and MTC. Now 4.17 UT, and tau is 0.207 /
  0.203 / 0.211 ms. The pole falls to 3.49 kHz at ff_hot with the right tau (4.22 kHz
  before at tau 0.181 ms). Raising it needs more loop gain, which adds noise at x''.
- **The bias mirror's cascode reference MNRC sat at 1.57 UT at ff_hot.** Cause: 1u/1u is
  far too wide for 5 nA. A first try at 0.3u/3u gave 2.4 UT. Fix: 0.3u/40u, the mirror's
  own density, with every cascode matched to it. Now 4.94 UT.
- **The replica diodes MNRB/MNRD stay at 1.87 UT at ff_hot** (0.9 UT before) with
  0.15u/200u. A 250 pA NMOS diode of this kit sits near 1.7 UT at ff_hot at any
  practical size (a stack of five reaches 3.6 UT). Two fixes were tried and dropped. A
  divider of one 5 nA unit into 20 common-gate units left MNRD at 3.7 UT at ss_cold, lost
  25% of Irep to the drain-voltage difference, and moved f_low at ff_hot to 2.04 Hz. A
  follower-lifted diode did not lift at ff_hot (its drain settled at 7 to 35 mV), and
  the follower's gate leakage took 30% of the 250 pA at tt. Irep is now 279 / 271 /
  372 pA at tt / ss_cold / ff_hot (304 / 279 / 561 before). The headroom row stays open
  at ff_hot.
- **The headroom bench read VPR unsettled.** Cause: the transient start leaves VPR near
  1 V, and 250 pA into about 20 pF needs 15 to 20 ms. Fix: the bench rests 25 ms. Every
  whole-chip run carries the same settling in its first 20 ms, inside the 30 ms search.
- **Real loads broke the block benches' operating points at ss_cold.** Cause: with sub and
  comp on the multipliers, IPSI joins two current sources with almost no DC conductance
  at 0 C, and the default transient start left the differentiator outputs 0.6 V low.
  Fix: a settled transient start (`optran` for 3 to 5 ms in 1 us steps) in the diff and
  mult benches, and every bias current from the real bias block (ideal sinks failed three
  of twenty ss_cold samples of `mult_offset`).
- **Why the chip's DC operating point fails.** At tt and ff_hot it does not: a plain `op`
  on the whole chip converges by gmin stepping. The benches' `optran 0 0 0 ...` gives
  Newton, gmin and source stepping zero steps, so ngspice always starts from its
  transient. At ss_cold it fails because of IPSI, as above. A scratch 1 GOhm from IPSI to
  VSS makes it converge, and a nodeset on IPSI does not.
- **The multipliers' inner offsets over mismatch** (`mult_offset`, 20 samples at tt): gate
  up to 0.91 mV (sigma 0.34 mV), well up to 0.35 mV, inside 2 mV without larger leakage
  diodes. At ss_cold the well offsets have not settled after 4 s (up to 5.1 mV, still
  drifting 4.3 mV in the last second), so that corner is not judged by the rows.

## Threshold at IPSI

Figures from `ipsi_dc` (a slow ramp of a test current into IPSI with the real lpf, core,
idac and comp; the subtractor's current read at the comparator's trip), schematic.

- **The threshold mirror's diode sat at 1.58 UT at ff_hot.** Cause: W/L 1/80 at 0.6 to
  1.2 nA. Fix: 0.3u/240u, now 4.55 UT at code 0 with DET low (3.35 UT with DET high,
  which adds the hysteresis units).
- **The subtractor sinks 1.42 / 0.26 / 3.44 nA at the trip level** (tt / ss_cold /
  ff_hot) against 0.2. Cause: mostly gate tunnelling of its PMOS mirror MPD/MPO (12u/50u,
  600 um2 each, 0.18 / 0.66 / 2.5 nA a device), which takes current from the diode; the
  output slope (22 to 30 nA/V) times the trip distance is the smaller part. Design review
  DR24 named only the slope. Cascoding the outputs leaves the leakage as it is.
- **A DC sweep of IPSI crawled at ss_cold.** Cause: each point fell back to a transient
  operating point. Fix: a slow current ramp in time, starting at -6 nA so that a sample
  whose resting Ipsi is above the code-0 threshold still trips inside the ramp.
- **`comp_tran` at ss_cold with the real core started with DET high for 50 us.** Cause:
  ngspice's short fallback transient. Fix: `optran` for 3 ms in 1 us steps, and the
  measures skip the first 0.4 ms.

## Pseudo-resistor after a large tap

- **A 20 mV tap leaves x 131 mV low 5 ms later** (lna with bias and its band-limit load,
  tt, scratch transient): x clips at +468 mV, swings to -433 mV, then recovers with about
  20 ms (-94 mV at 10 ms, -27 mV at 40 ms). Cause: while the amplifier clips, its summing
  node leaves virtual ground, and the pseudo-resistor, whose current grows exponentially
  when its output-side terminal rises, moves charge onto Cf. At rest SUMP sits 40 mV above
  the output common mode: the input pair's net gate leakage is about 0.8 of the
  pseudo-resistor's saturated current, so it already rests near its knee.
- **A symmetric pair was tried and dropped.** A series pair, the summing-node device with
  its well on SUMP and gate at VPR, the output device with its well on OUTN and its gate
  bootstrapped from OUTN by 400 fF with anti-parallel diodes to VPR, and the replica's
  well on its source at 150 copies. Result: f_low 13.8 Hz (5.5 before), SUMP 75 mV above
  OUTN, the bootstrapped gate 72 mV above VPR from its own gate leakage, and x left
  +128 mV 70 ms after the tap, not recovering. The wider linear range of the plan is not
  built. The band-pass's high-pass keeps the slow recovery out of the operator instead
  (events bench).

## Band-pass

Figures from `bpf_ac` (the band-pass fed at VCM, loaded by the real core, beside the same
core driven by release 1's low-pass as an RLC section), schematic, in the runs of this
change: HP corner 285 / 298 / 251 Hz, LP corner 1418 / 1459 / 1291 Hz, ratio 4.98 / 4.90 /
5.15, peak gain 2.3 / 2.4 / 2.0 dB, psi factor 0.96 / 1.01 / 1.08 (tt / ss_cold / ff_hot).

- **The first cut had no input range.** Its low-pass got gain from a ratio of two pair
  currents, so each pair saw the whole signal and clipped within about 30 mV. Fix:
  capacitive taps, so each pair sees 0.16 to 0.43 of the signal and the gain is a
  capacitor ratio.
- **The taps never settled.** With their capacitors to VSS they took seconds to reach their
  DC level. Fix: the bottom plates on REF, so the taps start at rest; they settle in
  about 10 ms.
- **Gate leakage moved the output by 120 mV.** Cause: tunnelling from large pair gates on
  the tap nodes, through the tap's leak diodes. Fix: small gates on the tap-connected
  devices.
- **Low-pass Q near 2.5.** Cause: the long NMOS mirror diodes (0.15/300 at 1 nA, about
  2 pF) put a pole near 2.4 kHz in l2's path. Fix: NMOS-input OTAs with small PMOS mirror
  diodes.
- **Gain 1.4 dB low at ff_hot.** Cause: l1's output device at VDS near 0.1 V. Fix: l2's
  pair at 64:1 in W/L, so LI rests 140 mV above TB.
- **The reference diode at 117 mV at ff_hot.** Fix: it runs at 2 nA (a longer device cut
  the tails and fLP by 13%).
- **Swing near 290 mV a side.** Cause: l2's 10 nA into the operator's input. Fix: output
  mirrors times six, 12 nA either way.
- **No DC operating point at ss_cold with the band-pass as the amplifier's load.** gmin and
  source stepping fail in the amplifier benches at ss_cold; the high-pass section (h1 and
  h2 with their 0.5 nA mirrors) alone reproduces it, while REF's followers and the taps
  do not. Nodesets, itl1, a smaller gmin, leak diodes across the integrator and shorter
  mirrors did not help; a 0.1 pS shunt on every node (`.option rshunt=1e13`) does. The
  amplifier benches carry that shunt; at tt it moves f_low from 4.794 to 4.805 Hz. The
  whole-chip benches start from a transient as before.
- **With the band-pass, the noise at x'' falls** from 1.465 mV to 0.237 mV at tt
  (`neo_noise`), and the operator's current for 3 mV of hum from 1.23 nA to 0.005 nA
  (`neo_tran`, tt).

## Band-pass output drift in the chip

Scratch copies of the events decks and `bpf_ac` runs, schematic band-pass, in the working
tree of this change.

- **The band-pass outputs drifted up in the whole chip, but not alone.** In the events
  bench XF's common mode rose about 6 mV/ms at tt and reached VDD by 110 ms at ss_cold,
  after which no tap gave a rise. The same band-pass alone, with the same load, held its
  outputs at 0.56 to 0.60 V for 400 ms.
- **Cause.** The chip's operating point fails, and after the transient start every
  transistor terminal has about 1 pS to ground. A probe NMOS gate at 0.52 V drew 0.61 pA
  in a copy of the chip deck against 0.09 pA alone or with `.option gmin=1e-15`, so it is
  ngspice's gmin, left in place by the failed stepping. The taps lose a few pA that way
  (6.3 pA inside the MKB chain at tt), and because l2 holds TB, OUT rises until the leak
  diodes carry it: a 0.5u/10u diode passes 1.5 pA only at 175 mV at ss_cold, and its
  strength differs about 1300 times between ss_cold and ff_hot. A real leak of a few pA
  at TB would do the same.
- **A fix tried and dropped: an output common-mode clamp.** Two PMOS pairs compared OUTP
  and OUTN with REF at 12:1, and the excess of their REF devices' sum over one tail was
  mirrored into both TB nodes (at most 14 pA at ss_cold, 54 pA at ff_hot), off below
  about REF + 80 mV at any differential swing. XF then held at 0.63 / 0.62 / 0.52 V (tt /
  ss_cold / ff_hot) from 10 to 210 ms, every tap of the events bench at ss_cold gave one
  rise, and `bpf_ac` met its rows (ff_hot swing 345 mV, row at least 340). But the
  amplifier benches, which hold the band-pass as their load, lost their DC operating
  point at ss_cold: Newton and its stepping failed even with their 0.1 pS shunts, and
  the fallback transient left VPR and the summing nodes unsettled (gain -39 dB, f_low
  708 Hz). Settling transients of 25 ms left the summing nodes at 12 mV instead of 0.60 V
  and the noise bench without a start; a 10 pS shunt converged with the summing nodes at
  0.14 V. The clamp was taken out, and the events rows at ss_cold stay open.
- **Also seen.** With the clamp, HD and TA still sank slowly at ss_cold (0.51 to 0.42 V by
  209 ms) while XF held.
- **gmin left at 1 pS.** With `.option gmin=1e-15` in the whole-chip benches (and the clamp) the detect run
  at tt and the events runs at ss_cold and ff_hot met their rows, but in a whole run the
  mintap runs at tt and in samples 2 and 12 stopped at DET edges before the run was cut;
  whole runs at the default stop in one or two samples. The benches keep ngspice's default; every
  transistor terminal of the whole chip then carries 1 pS to ground.
- **The summing nodes of the whole chip start unsettled.** From the fallback transient the
  amplifier's summing nodes sit at 12 to 20 mV in the whole-chip benches, where the
  amplifier benches' own operating point puts them at 0.60 V: the pseudo-resistors' 0.83
  pA on 80 pF takes seconds to move them. The output common mode is held by the CMFB;
  the whole-chip runs see the input pair at that unsettled level. Not mended.

## Events

Figures from the events bench at tt, scratch runs of the deck with more nodes saved,
schematic.

- **A large tap fires two or three times** (5 and 20 mV: three pulses each). Cause: the
  differentiators clip near 296 mV, and psi breaks into pieces. Fix: DET blanking in
  `comp`: DET follows the comparator's output CMP, but a rise passes only once a timing
  capacitor has fallen for 2.5 ms since CMP was last high. Each large tap then gives one
  pulse of 1.2 ms at most.
- **The first blanking let some taps through CMP but not DET.** Cause: CT charged through
  a minimum-length switch in a fraction of a microsecond, so BLKB fell before the latch
  was set. Fix: the switch at 0.15u/20u charges CT in about 3 us.
- **The run stopped on 'timestep too small' twice.** At 38.5 ms IPSI fell from 60 mV below
  VDD to the trip above the step guard's window (edge at VDD - 0.22 V): the window now
  reaches VDD - 20 mV. At 44.27 ms IPSI rose from 0.17 V, far below its rest, to the trip
  within one 10 us step: the guard now also bounds a step to 30 mV over IPSI's recent
  slope, read through a 1 us lag inside the guard (OpenVAF's ddt gave no initial point).
  A step cap of 20 us on the whole run, tried to save time, stopped the trim search at
  8.8 ms and was dropped.
- **The detect run at ss_cold then stopped at 75.1 ms.** Cause: the guard called
  `$bound_step` twice, for the window and for the slope, and the second call replaced the
  first, so IPSI crossed its window in 3.4 us steps. Fix: one call with the smaller bound
  (a test checks a window inside a fast swing).
- **Thirteen mismatch samples 'detected hum'.** Cause: mintap's tap train ran on to a
  twelfth tap at 87.5 ms, inside the stretch scored as hum; with the band-pass the chip
  detects a tap on hum at every phase, so the tap was counted as a hum detection. Fix: the
  deck stops the taps at 85 ms (scratch run at tt: no detection from the hum).
- **The 1 mV tap at 161.25 ms gives no pulse** (tt, code 12, and ss_cold in the clean-clone
  run of 022e43b). Cause: the bench, not the circuit. The hum envelopes are `pwl()` functions
  of B sources, and ngspice extrapolates their last segment beyond the last point instead of
  holding its value. After 127.17 ms the 50 Hz envelope keeps rising by 0.3 mV per ms and the
  60 Hz one keeps falling below zero. At 161.25 ms PAD carries 15.2 mV of 50 Hz and 10.2 mV
  of 60 Hz, and the hum under the tap is 14.9 mV, not the 1.9 mV of 5 mV at phase 0.063
  (a transient of the bench's three hum sources alone). That is about 930 mV at x, far
  beyond the amplifier's swing (design review DR38), and the tap is lost. Every tap from
  127.5 to 166.875 ms sits on 5.1 to 16.9 mV of 50 Hz and 0.1 to 11.9 mV of 60 Hz.
- **With the envelopes held** (a last point at 1 s on each, in scratch copies of the decks
  that `signoff sim` wrote, nothing else changed) every tap gives one rise at tt (code 12,
  DET high at most 1.23 ms) and at ff_hot (code 3, 0.99 ms, with the 1 us start below). The
  fix is that last point on both envelopes, now in the bench.
- **Under 5 mV of hum the amplifier compresses in its pseudo-resistors** (design review
  DR13, still open). The pseudo-resistor whose output-side terminal rises carries a current
  that grows as exp(dV/nUT). With 5 mV of 50 Hz hum at tt it peaks at 115 pA against 1.5 pA
  at rest, more than the 63 pA that Cf would carry at the hum's steepest point, so charge
  leaves Cf near the hum's peaks and x reaches +/-198 mV instead of +/-312 mV (scratch
  transient of the chip with a 0 V probe in series with each pseudo-resistor). The OTA is
  not the limit: its fold nodes and the top sources' drains move by less than 5 mV. The
  same hum gives +/-280 mV at ff_hot, and a 5 mV tap alone reaches 230 mV at ss_cold. A
  1 mV tap at phase 0.063 of held 5 mV hum keeps 0.78 of its band-pass output (60.5 against
  77.6 mV peak to peak alone, tt) and is still detected. The series pseudo-resistor pair of
  the plan is not built (see "Pseudo-resistor after a large tap").
- **The ff_hot run stops at its start.** The settling transient (`optran 0 0 0 2u 3m 0` in
  `benches/inc/chip.inc`) fails at its first point, "Transient op failed, timestep too
  small", with every node from IREF on at NaN. With 1 us or 0.5 us steps it finishes
  (scratch copies of the events deck). The detect run at ff_hot fails the same way. The
  start is back at 1 us steps (see "CI time").
- **The ss_cold run stops at a DET edge.** The signoff run stopped at 52.49 ms ("timestep
  too small", node IREF), at the 1 mV tap after the 20 mV one; a scratch copy with inner
  nodes saved and the envelopes held ran through it and stopped at 87.52 ms, at another tap
  (node NA of the subtractor), and a copy with the envelopes held and 5 us steps stopped at
  73.01 ms (node IREF). Every tap before a stop gave one rise. In the signoff run the 5 mV
  tap at 37.5 ms also gave two rises. In the scratch copy it gave one: CMP was high from 37.25 to 39.04 ms (DET high for
  1.79 ms, near the 2 ms row), and a second piece of psi, after the differentiators had
  clipped at about 370 mV, raised CMP again from 39.23 to 39.54 ms, which the blanking held
  off DET. Not fixed.

## CI time

- **The whole run takes 238 CPU-minutes** (clean-clone run of 022e43b), against 150. The
  band-pass and the subtractor's 60 mirror units add a third to the chip's devices, and
  each whole-chip run costs about that much more; mintap's 23 runs take about 147 of the
  minutes and mult_dc's sweep about 60 (each of its 92 transients starts with 3 ms of
  settling).
- **Tried and dropped.** A 20 us step cap stopped the trim search at 8.8 ms (detect, tt).
  KLU was no faster (detect at ff_hot: 196 s against 181 s) and its operating point failed
  at tt. Merging each bus of unit devices outside the core into one device of the same
  area moved the mirror ratios, because the narrow units' threshold differs from a wide
  device's: the DAC's Iu rose from 0.30 to 0.93 nA and its codes were no longer monotonic,
  and the amplifier's low corner gave no figure.
- **Where the time goes.** `rusage all` on 3 ms of the whole chip at tt gives 88% of the
  analysis in matrix load, the devices' evaluation (3.6 ms an iteration, 2.5 iterations a
  step), so the cost goes with the device count. The operating point took 46 s of each run:
  ngspice's Newton, gmin and source stepping fail on the whole chip at every corner (17 s)
  before its transient start (29 s). Each block alone converges. Two loops defeat them,
  the amplifier into the band-pass and the subtractor's push-pull output into the
  comparator's threshold mirror at IPSI. The deck's `optran 0 0 0` was meant to skip the
  three, but `reset` restores them.
- **Fix.** Parallel units with the same four nets are now one device of m units in bias,
  idac, bpf and ota (diff, mult and sub stay as drawn in the core's layout). This is the
  same circuit at a corner (ipsi_dc at tt: trip level 0.8417 V before and after, ITH at
  rest 0.1978 nA), and the kit's mismatch sigma scales as 1/sqrt(m W L), so a bit's or a
  mirror's sum keeps its spread. The chip falls from 766 to 529 devices. A mintap run at
  tt fell from 280 to 119 s (with the start below shortened).
- **The start stays as it was.** Skipping Newton, gmin and source stepping by netlist
  options (which outlive `reset`) and taking the transient start in 2 us steps saved about
  30 s a run, and IPSI came within 0.1 mV of the 1 us start at the three corners of a
  scratch run. In the whole run the start then stopped at its first point at ff_hot and
  in mismatch samples: from zero it has no iterate to start from. With 1 us steps it still
  stopped in two samples of six, and with the three steps tried first it finished (scratch
  copies of sample 6's deck). So the chip's decks start as before. comp_tran keeps 1 us steps at its
  start (with 2 us its start stopped at tt) and ramps to 10 nA in 5 ms instead of 20 nA in
  10 (the thresholds sit near 4 and 5 nA): 84 s a corner against 220. diff_cmfb_stb's
  start in 2 us steps took 38 s a corner against 112, with the same phase margins, but it
  stopped at tt in the whole run, so it keeps 1 us.
- **mult_dc in one transient.** Its 92 sweep points each ran a transient after its own
  3 ms start (27 CPU-minutes at ff_hot). They are now 92 segments of one transient
  (78 s). Three things stopped it on the way. A segment index taken from a node of its
  own let a Newton iterate move floor() across an integer, so the drivers are functions of
  time alone. A 10 us return of the 520 mV well step stopped it, so the return takes
  100 us. And the sweep moves IPSI across the comparator's trip level, where a 2 us step
  across the Schmitt's snap stopped it, so the deck carries the whole-chip benches' step
  guards. The sweep's reported figures moved (ff_hot: K 3.69 against 3.41 uA/V^2, gate
  range 79 against 71 mV, body range 191 against 228 mV), because each segment now starts
  from the last one's rest and not from an operating point. The row's figure, the well's
  forward bias under hum, comes from its own transient as before: 0.042 V against 0.046.
- **Result.** The clean-clone run of 82d256f took 147 CPU-minutes (20.9 minutes wall on 8
  cores), inside 150 but with little margin: mintap's 23 runs take about 80 of them, events
  15, detect 11 and hum 8. The tolerance of 1e-4 below costs about 10.

## Trim range, second attempt

- **Four samples past code 31.** With Iu = 0.3 nA and a pedestal of two units (rising
  threshold Iu*(4 + CODE)) the search ended at codes 12 to 31 over the 20 samples, four
  of them at 31 (clean-clone run of 022e43b). The corners found 19, 25 and 9. A sample
  that ends at 31 also keeps DET high through its runs, in 1 us steps.
- **A wider unit alone does not close it.** Iu = 0.45 nA with a pedestal of one unit
  (rising threshold Iu*(3 + CODE)) gave codes 0 to 30 over the samples (whole run in the
  work tree, new draws since the merged units change the sequence of mismatch draws). The
  trim points (rest plus the trim tap's psi) spread from about 1.8 to 15 nA, 3.5 nA sigma:
  the subtractor carries 150 to 300 nA in each mirror, so a fraction of a percent of
  mismatch is nA of resting Ipsi either way. Some samples need a threshold below the two
  hysteresis units, and codes 3 to 28 span at most a ratio of 28/3 with no pedestal at all.
- **Fix.** The comparator adds a fixed current of about 4.5 nA into IPSI, which moves every
  trim point up by that much, and Iu = 0.77 nA with no pedestal: the rising threshold
  Iu*(2 + CODE) spans 3.8 to 23 nA over codes 3 to 28. A copy of the comparator's IB diode
  first fed it, and whole-chip runs then stopped at DET edges: IPSI's edges reached IB and
  the bias block through the copy's Cgd. It now comes from a local branch (an NMOS copy of
  the pull-down's bias into a PMOS diode of its own with 200 fF on its gate). The
  clean-clone run of 82d256f found codes 13, 15 and 10 at the corners (tt, ss_cold,
  ff_hot) and 6 to 24 over the 17 samples that finished.
- **Nominal code 13.** The untrimmed figure and the benches that run without a search now
  use code 13, near the trim point at tt; at code 8 the threshold sits 4 nA lower.

## Whole-chip stops at DET edges, fourth investigation

- **Case.** After the changes above, runs stopped with 'timestep too small' at DET edges
  more often than before: in the mintap run of the samples, the corner ss_cold and four
  samples; the trouble node was IREF in most.
- **Cause, part one.** The bench's reference, a B source with a 0.2 V compliance limit
  (min and max of the supply's headroom), has kinks, and a Newton iterate that crossed one
  lost the reference's slope. With a plain 100 nA source the four runs that had stopped
  finished (scratch copies of their decks). The limit now holds for the first ms of the
  start-up bench only, while the supply ramps.
- **Cause, part two.** Other runs still stopped at steps of 1e-17 s, where Newton fails at
  every step size (start-up at ss_cold at 99.94 ms, the tap's edge). At reltol = 1e-4 they
  finished (start-up at ss_cold, a mismatch sample), for about 13% more time, so the
  whole-chip benches solve at 1e-4.
- **Still open.** In the clean-clone run of 82d256f three mismatch samples stopped the
  same way (samples 7, 12 and 14, at 53.5, 13.6 and 18.7 ms, trouble nodes IREF and C4),
  and the events run at ss_cold stopped at 43.6 ms, after the 20 mV tap. Which runs stop
  moves with any change of tolerance or circuit, so we read it as Newton failing at the
  comparator's snap, which the step guards bound in time but can't make smooth. Not fixed;
  the rows over the samples and the events rows stay open.

## Whole-chip stops at DET edges, fifth investigation

Scratch copies of signoff's run decks, run alone with ngspice, in the working tree of
this change.

- **Clamps where the transistors have no limiting.** The cause found earlier is Newton
  without voltage limiting in the kit's OSDI transistors: at a DET edge an iterate runs
  past the rails and on to NaN, and every retry starts from there. A pair of the
  simulator's own junction diodes (IS 1e-22 A, no capacitance) from each comparator node
  to the rails gives the limiting back. The four runs known to stop went through with
  them: mismatch samples 7, 12 and 14 (13.6, 18.7 and 53.5 ms before) and events at
  ss_cold (43.6 ms). Sample 12's deck without them stopped at 13.63 ms as before, and the
  detect figures at tt did not move (latency 0.12248 ms, code 13, 10 of 10).
- **The diodes stopped other runs.** In whole runs on the extracted core, detect, hum and
  mintap at ss_cold stopped at 19.30 ms and events at tt at 42.34 ms, then, with the pair
  on X removed, samples 1, 6 and 7 at 77.67, 53.38 and 57.69 ms, each with the clamp on X
  or on P1 named: the diode's own limiting kept Newton from converging. The same decks
  without any clamp went through each of those points.
- **Fix.** Smooth clamps (`benches/inc/guards.inc`): a current back to the rail that is
  zero until a node is 0.2 V outside it and then grows as the square of the excess, on
  every comparator node but X. No node leaves the rails by that much in a converged
  solution, so they carry nothing there. They went through all six cases above (samples
  1, 6 and 7 on the extracted core, sample 12 on the schematic core, and a detect run at
  tt on the first extraction that stopped at 70.91 ms with no clamp).
- **Where they touch the circuit.** In the events run at tt (a copy of its deck from the clean-clone run of 7427f36, with the
  clamped nodes saved) only NQ, between the latch's two NMOS, reached a clamp: CMP's edges
  kick it to -0.2 V, where the clamp carried up to about 5 nA for 38 ns in all over 170 ms.
  Every other clamped node stayed within 16 mV of its rails. A threshold further out would
  leave NQ to its junctions; not tried, since any change moves which runs stop.
- **What they can't show.** Which runs stop still moves with any change, so six cases are
  evidence, not proof. Whole runs with them stopped in two samples (bbf5fe6) and in none
  (clean-clone run of 77f8f43, after the tap trains' index was rounded).

## The drawn core in the whole-chip benches

- **The extracted core made every whole-chip run slower.** With signoff's extraction in
  place of the schematic core, a detect run at tt took 190 s of one core (a scratch copy
  of its deck), and a whole run of the configuration 154 CPU-minutes though several runs
  stopped early, over the CI budget. Cause: the extracted core has 358 devices against the schematic's 172
  (each quad device in two halves, the dummies, the capacitor units).
- **Fix.** `layout/reduce.py` merges devices with the same model, size and nets into one of
  m units (source and drain exchanged where that merges the halves) and drops dummies
  whose terminals all sit on one net; wiring capacitors stay as extracted. 358 devices
  become 116 and a detect run at tt takes 115 s (scratch copies of one deck, same code and
  taps, latency 0.151 against 0.148 ms). The kit's mismatch sigma scales as 1/sqrt(m W L),
  so a merged device keeps the spread of its units' sum. `signoff/sortapsense.toml` names
  the reduced netlist as neo_core's extracted netlist.
- **The subtractor's planted slip went unseen.** It changes only sub's schematic, and the
  chip's benches now simulate the drawn core's extraction. It stays listed as a missed
  case in `signoff/pending`; a slip in the comparator's threshold mirror (L of 24 um for
  240) is the circuit fault now, caught by the diode's headroom at ff_hot (2.12 UT against
  at least 4, scratch run of ipsi_dc on a patched copy).
- **The comparator's delay doubled on the drawn core.** `comp_tran` gives 88 to 93 us at
  1 nA of overdrive against 38 to 43 us on the schematic core (whole run of bbf5fe6; row
  at most 50, open). Cause: IPSI carries 244 fF of extracted wiring along the
  subtractor's 30 output units, and from its rest about 0.5 V below the trip IPSI slews
  on a few nA. Not mended: shorter IPSI tracks (the output units grouped) or a catch that
  holds IPSI's rest near the trip would be needed. The whole-chip latency stays at 0.15
  to 0.19 ms (limit 2).
- **headroom probes the core by its extracted names.** signoff maps a probe of an inner net
  of an extracted cell only where that cell is instantiated at the deck's top; in the
  chip neo_core sits inside sortapsense, so the bench names the flat nets (xdiff1_nb).

## Bench faults met on the way

- **Ten-tap trains gave an eleventh tap.** The detect run's PAD peaked at 1 mV at 85 ms,
  its end, and mintap's train ran on to a twelfth tap (which it had stopped by hand). Cause:
  the tap index v(tapk), a B source's floor(), sat just below the integer in the chip's
  Newton solution, so 9.999 passed "< 10" (a small deck with the same sources alone gave
  no such tap). Fix: the index is rounded before every use (`benches/inc/pad.inc`, and
  TAPIN's train in `benches/inc/chip.inc`); mintap's hand stop went.
- **mult_offset's samples stopped on the drawn core.** With the extracted core, four
  samples stopped 0.3 to 0.5 ms into the 20 ms-step run (node VCM) after the 3 ms start,
  which had not settled the chain. Fix: a start of 10 ms in 1 us steps (2 us steps left
  other samples' starts failing). In the whole run of bbf5fe6 samples 12 and 16 still fail
  in that start; open.
- **A run that never started printed figures.** In a whole run the mintap deck at ff_hot
  failed its start, and its control script went on and printed code = 0 from no
  waveform. Fix: the whole-chip decks print figures only when the transient reached its
  planned end (benches/inc/ended.inc, tested on synthetic runs), and an empty run counts
  as not ended.
- **ipsi_dc's planted-fault copy had no start.** With the subtractor's cascode gate on its
  drain, ngspice's own 10 us start failed at tt and the fault was not judged. Fix: ipsi_dc
  starts from 3 ms of 1 us steps, as the chip benches do, and its test ramp starts at
  -10 nA, since the comparator's 4.5 nA moved the trip to about -3 nA of test current.
- **neo_tran with step guards ran for many minutes.** Its second run holds IPSI at the trip
  level, which keeps X inside guard_fast's window, so every step was 100 ns. Fix: the
  guards' bounds are parameters (benches/inc/guards.inc), and that run sets them to none.
