# sortapsense: design review table

Two reviews of the plan were made by reading, before any circuit was drawn: the first
(ten faults, DR1 to DR10) and a second one (four cases, R2.1 to R2.4). This table names,
for each, the fix that the design carries, the bench, row or make target that covers it,
and its latest result. A result names its run; "pending" names the release that brings it.

## First review

| entry | fault | fix in the design | covered by | latest result |
|---|---|---|---|---|
| DR1 | pseudo-resistor noise breaks the noise row | Cin = 20 pF, Cf = 320 fF; fL held at 3 to 5 Hz (typical) by a replica-biased pseudo-resistor | rows `noise`, `band_low` at every corner | @DR1@ |
| DR2 | noise at x'' times hum fires DET | `lpf` (2nd order, about 1.75 kHz) ahead of the differentiators; differentiator poles 5 to 10 kHz | own row `neo_noise` (x'' noise <= 1.2 mV rms); the model's thousand-tap run | @DR2@ |
| DR3 | trim range off-centre, DAC unit near leakage | nominal code 8 (Ith = 12 Iu), Iu about 1 nA, long-L switches | row `min_tap` at every corner; `mintap` prints the code; `idac_dc` prints the off-unit leakage | @DR3@ |
| DR4 | the search clears every bit when DET is already high | the bit is kept on the DET level, not an edge | `tests/test_bench_scripts.py` (DET held high ends at code 31); the searches inside `detect`, `hum`, `mintap` | @DR4@ |
| DR5 | hum never simulated with offsets | AC-coupled multiplier gates, gate area >= 25 um2, resting Ipsi offset budget 0.4 nA sigma | row `min_tap_mismatch` (20 samples); own rows `hum` and `detect` over the same 20 samples | @DR5@ |
| DR6 | no current hysteresis in the comparator | 2 Iu of hysteresis (sign corrected by R2.1) | `comp_tran` prints the hysteresis and counts edges on a noisy crossing; row `detect_extra` | @DR6@ |
| DR7 | gate leakage into the summing nodes sets the pseudo-resistance | input-pair area traded against gate current | `lna_ac` prints ig_pa; row `band_low` at ff_hot | @DR7@ |
| DR8 | re-trimming at each corner hides code drift | tau as nUT/I in the differentiators | make target `fused-drift` | pending (release 3: not built) |
| DR9 | CI time | taps 10 ms apart, bisection of at most 6 steps, one short transient per search trial | one `mintap` run at ss_cold timed; CI's total time recorded | @DR9@ |
| DR10 | multiplier body junction forward-biased under hum | body level made from the quad's own source; body swing limited | `mult_dc` prints fwd_bias_v at ff_hot | @DR10@ |

## Second review

| entry | case | held for the plan? | what was done | covered by | latest result |
|---|---|---|---|---|---|
| R2.1 | hysteresis of the wrong sign: with HYS = DET the threshold rises once DET is high, and DET chatters between 12 and 14 Iu | yes | HYS = NOT DET; Ith = Iu*(2 + CODE) + HYS*2*Iu: rising threshold Iu*(4 + CODE), falling Iu*(2 + CODE) | `comp_tran` (rise and fall thresholds, one edge each way on a noisy crossing); row `detect_extra` | @R21@ |
| R2.2 | the NEO core is never drawn as one layout | yes | release 2 draws `neo_core` whole (two diff, two mult, sub), with DRC, LVS and extraction, and the whole-detector benches use its extracted netlist | pending row `drawn_core` | pending (release 2: not built) |
| R2.3 | the search counts DET left high by the previous code | yes | DET is ignored for 1 ms after each code change, then the level rule applies | `tests/test_bench_scripts.py` (a pulse in the first 0.5 ms of each trial keeps no bit); the trim logic carries the same rule in release 3 | @R23@ |
| R2.4 | the low-pass has a CMFB loop with no ports and no stability row | yes | `lpf` is built from two matched single-ended halves of unity DC gain, which pass the amplifier's common mode through and need no CMFB loop; its VCM port is dropped | `lpf_ac` (gain and corner of each half) | @R24@ |
