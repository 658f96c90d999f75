* Step guards (benches/va/stepguard.va) for a deck that holds the comparator: short steps while it decides,
* so that no step spans a DET edge; the decks' steps are otherwise capped at 10 us. X
* falls steeply once IPSI passes the subtractor's diode level (VDD - 0.28 to VDD - 0.42 V
* over the corners) and slews at up to 1 V/us in the middle of its range: with 1 us steps
* it crossed the Schmitt's whole input range in one step, whose Newton iterates then ran
* past the rails. So X gets steps of at most 100 ns
* from 0.1 V to VDD - 0.2 V and 1 us from 2 mV to VDD - 0.1 V (at rest, X sits below
* 0.1 mV or 40 to 60 mV below VDD); DET gets 1 us from 2 mV to VDD - 0.1 V, and IPSI
* 1 us from 1.5*VDD - 1.11 V to VDD - 0.02 V, where X starts to fall. It loads none of them.
* IPSI's lower edge moves 1.5 V per V of VDD: at rest IPSI sits 0.50 V below VDD at ff_hot,
* but 0.83 V below at ss_cold, from where it reaches the trip level in tens of us; with the
* edge at VDD - 0.47 V a 10 us step ran into X's fall there and the run stopped. The upper
* edge sits just below VDD: after a large tap IPSI falls from 60 mV below VDD to the trip,
* and with the edge at VDD - 0.22 V a 10 us step ran into X's rise (events bench, tt).
* Code changes get 100 ns steps too (gch, inc/code.inc). Once DET is 20 mV off either rail
* its steps are at most 10 ns: the Schmitt leaves its rail over 1 to 2 us and then snaps
* in tens of ns, which a 100 ns step spanned in a mismatch sample that then stopped.
* A deck places them on its own nodes: guard_fast and guard_logic on X, guard_logic and
* guard_snap on DET, guard_ipsi on IPSI. A deck that holds X at its trip sets gsnap, gfast
* and glogic to 1 (a bound of 1 s is none).
.param gsnap=10n gfast=100n glogic=1u
.model guard_snap stepguard lo=20m hi=20m tguard={gsnap}
.model guard_fast stepguard lo=0.1 hi=0.2 tguard={gfast}
.model guard_logic stepguard lo=2m hi=0.1 tguard={glogic}
.model guard_ipsi stepguard lo=-1.11 klo=1.5 hi=0.02 tguard=1u dvmax=30m

* Newton clamps for the same decks: a current from a comparator node back to a rail once the
* node is more than 0.2 V outside it, growing as the square of the excess (10 A/V2) up to 1 V
* of excess and linearly beyond, where a square overflowed in a far iterate. In a Newton
* iterate that runs past a rail at a DET edge they pull the node back instead of letting it
* run on to NaN. In converged solutions they act only on NQ, between the latch's two NMOS:
* CMP's edges kick it to the -0.2 V threshold, where the clamp carried up to about 5 nA for
* 38 ns in all over the events run at tt (its deck from the clean-clone run of 7427f36); every other clamped node
* stayed within 16 mV of its rails there. Junction diodes in their place (IS 1e-22 A) stopped
* runs on the extracted core themselves, the limiting of the diode on P1 or X failing to
* converge; X has no clamp, as with the diodes there.
.func clamp_law(x) {x < 1 ? 10*x*x : 20*x - 10}
.func clamp_hi(v, vdd) {clamp_law(max(0, v - vdd - 0.2))}
.func clamp_lo(v) {clamp_law(max(0, -v - 0.2))}
