# sortapsense: design review table

Two reviews of the plan were made by reading, before any circuit was drawn: the first
(ten faults, DR1 to DR10) and a second one (four cases, R2.1 to R2.4). This table names,
for each, the fix that the design carries, the bench, row or make target that covers it,
and its latest result. A result names its run; "pending" names the release that brings it.

## First review

| entry | fault | fix in the design | covered by | latest result |
|---|---|---|---|---|
| DR1 | pseudo-resistor noise breaks the noise row | Cin = 40 pF, Cf = 640 fF (doubled again, see DR7); fL set by a replica-biased pseudo-resistor | rows `noise`, `band_low` at every corner | `band_low` met: 5.3 to 7.0 Hz; `noise` unmet: 25.4 uVrms at tt, 38.3 at ff_hot (gate-current shot noise, see DR7); pending (clean-clone CI run of commit 311c3df) |
| DR2 | noise at x'' times hum fires DET | `lpf` (2nd order, about 1.75 kHz) ahead of the differentiators; differentiator poles 5 to 10 kHz | own row `neo_noise` (x'' noise <= 1.2 mV rms); the model's thousand-tap run | `neo_noise` at tt: 1.55 mV (own limit 1.2): unmet, pending (whole chain, .noise) |
| DR3 | trim range off-centre, DAC unit near leakage | nominal code 8 (Ith = 12 Iu), Iu about 1 nA, long-L switches | row `min_tap` at every corner; `mintap` prints the code; `idac_dc` prints the off-unit leakage | Iu = 0.5 nA (moved from the plan's 1 nA so that every corner's trim point is in range); off-unit leakage 0.16% of Iu at ff_hot (`idac_dc`); `min_tap` at ff_hot pending (see the datasheet) |
| DR4 | the search clears every bit when DET is already high | the bit is kept on the DET level, not an edge | `tests/test_bench_scripts.py` (DET held high ends at code 31); the searches inside `detect`, `hum`, `mintap` | tests pass (`make unit`); the searches run in `detect`, `hum`, `mintap` |
| DR5 | hum never simulated with offsets | AC-coupled multiplier gates, gate area >= 25 um2, resting Ipsi offset budget 0.4 nA sigma | row `min_tap_mismatch` (20 samples); own rows `hum` and `detect` over the same 20 samples (not added yet: pending) | `min_tap_mismatch`: 3 of 20 samples stopped with 'timestep too small' in a bisection, so the row has no figure; pending (whole `signoff run` of the step-guard change) |
| DR6 | no current hysteresis in the comparator | 2 Iu of hysteresis (sign corrected by R2.1) | `comp_tran` prints the hysteresis and counts edges on a noisy crossing; row `detect_extra` | `comp_tran`: 1.25 nA of hysteresis at tt (1.23 ss_cold, 1.27 ff_hot), one DET edge each way on a noisy crossing at every corner; own rows `comp_hysteresis`, `comp_single_rise`, `comp_single_fall` |
| DR7 | gate leakage into the summing nodes sets the pseudo-resistance | input-pair area traded against gate current | `lna_ac` prints ig_pa; row `band_low` at ff_hot | `lna_ac` ig_pa 5.8 pA at tt: the 0.1 pA budget is out of reach with sg13_lv; fL follows the replica, not the leakage (band_low met); the leakage's noise is why `noise` is unmet |
| DR8 | re-trimming at each corner hides code drift | tau as nUT/I in the differentiators | make target `fused-drift` | pending (release 3: not built) |
| DR9 | CI time | taps 10 ms apart, bisection of at most 6 steps, one short transient per search trial | one `mintap` run at ss_cold timed; CI's total time recorded | whole `signoff run` of the step-guard change: 21 min on 8 cores, 149 CPU-minutes (417 before, with every whole-chip step capped at 2 us); a `detect` run at tt took about 155 s of one core (`signoff sim`, an earlier guard); no `mintap` run at ss_cold was timed alone this time; under the 150 CPU-minute budget of release 2 by a narrow margin |
| DR10 | multiplier body junction forward-biased under hum | body level made from the quad's own source; body swing limited | `mult_dc` prints fwd_bias_v at ff_hot | `mult_dc` at ff_hot: 0.042 V (own row `mult_fwd_bias`, limit 0.15) |

## Second review

| entry | case | held for the plan? | what was done | covered by | latest result |
|---|---|---|---|---|---|
| R2.1 | hysteresis of the wrong sign: with HYS = DET the threshold rises once DET is high, and DET chatters between 12 and 14 Iu | yes | HYS = NOT DET; Ith = Iu*(2 + CODE) + HYS*2*Iu: rising threshold Iu*(4 + CODE), falling Iu*(2 + CODE) | `comp_tran` (rise and fall thresholds, one edge each way on a noisy crossing); row `detect_extra` | `comp_tran` at every corner: rising 7.19 nA, falling 5.94 nA at tt (code 8); own rows above |
| R2.2 | the NEO core is never drawn as one layout | yes | release 2 draws `neo_core` whole (two diff, two mult, sub), with DRC, LVS and extraction, and the whole-detector benches use its extracted netlist | pending row `drawn_core` | pending (release 2: not built) |
| R2.3 | the search counts DET left high by the previous code | yes | DET is ignored for 1 ms after each code change, then the level rule applies | `tests/test_bench_scripts.py` (a pulse in the first 0.5 ms of each trial keeps no bit); the trim logic carries the same rule in release 3 | tests pass; every trim trial blanks DET for its first millisecond |
| R2.4 | the low-pass has a CMFB loop with no ports and no stability row | yes | `lpf` is built from two matched single-ended halves of unity DC gain, which pass the amplifier's common mode through and need no CMFB loop; its VCM port is dropped | `lpf_ac` (gain and corner of each half) | `lpf_ac`: fc 1.53 kHz (tt), 1.53 (ss_cold), 1.42 (ff_hot); DC gain -0.02 dB; no CMFB loop exists |
