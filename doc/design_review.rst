Design review
=============

Three rounds of review were made: the first, before any circuit was drawn (DR1 to DR10,
and R2.1 to R2.4 on the revised plan), the second at the review of release 1 (DR11 to
DR23), and the third at the review of the corners and the drawn core (DR24 to DR39, by
reading the netlists and layout, scratch runs on the schematic and an ideal model of the
chain). For each entry the table gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and its
latest result. Results name their run: "full run" is the whole
``signoff run signoff/sortapsense.toml`` recorded in the README. Its whole-chip benches and
the block benches that hold the whole core simulate neo_core's extracted layout; every
other cell is its schematic. Results of runs before this release are from the schematics.

Severity: *high* breaks the detector's function or a binding row; *medium* breaks a row
at a corner or in a sample; *low* costs margin, time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 20 24

   * - Entry
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Latest result
   * - DR1
     - Pseudo-resistor noise breaks the noise row at ff_hot
     - high
     - Cin 40 pF, Cf 640 fF; fL set by a replica-biased pseudo-resistor
     - rows ``noise``, ``band_low``
     - full run: ``band_low`` met; ``noise`` unmet, 13.3 to 19.3 uVrms (see DR18)
   * - DR2
     - Noise at x'' times hum fires DET
     - high
     - ``lpf`` ahead of the differentiators, their poles 4 to 10 kHz
     - own row ``neo_noise``
     - full run: 1.46 mV at tt against 1.2; open
   * - DR3
     - Trim range off-centre; DAC unit near leakage
     - medium
     - Iu 0.3 nA (first attempt at DR14), long-L switches leaking 0.27% of Iu at ff_hot
     - ``idac_dc``; rows ``min_tap``
     - full run: codes 10 / 17 / 0 at tt / ss_cold / ff_hot and 0 to 20 over the samples: ff_hot still at the range end (DR14)
   * - DR4
     - The search clears every bit when DET is already high
     - high
     - each bit kept on the DET level, not an edge
     - ``tests/test_bench_scripts.py`` (DET held high ends at code 31)
     - tests pass
   * - DR5
     - Hum never simulated with offsets
     - high
     - AC-coupled multiplier gates, gate area 100 um2
     - own rows ``detect_mismatch``, ``detect_extra_mismatch``, ``hum_mismatch`` and ``min_tap_mismatch`` over 20 samples
     - full run: 2 of 20 samples stopped (DR19), so the rows give no figure; of the other 18, all detect 3 of 3 taps, 0.712 to 0.825 mV after trim, and sample 11 gives one detection from the hum: unmet
   * - DR6
     - No current hysteresis in the comparator
     - high
     - 2 Iu of hysteresis, the threshold falling once DET is high (R2.1)
     - ``comp_tran``; own rows ``comp_hysteresis``, ``comp_single_rise``, ``comp_single_fall``
     - full run: 0.82 to 0.85 nA (Iu 0.3 nA), one edge each way on a noisy crossing at every corner
   * - DR7
     - Gate leakage into the summing nodes sets the pseudo-resistance
     - medium
     - none within sg13_lv: the pair's net gate current (0.3 to 4.1 pA, well on its source) is above the 0.1 pA budget; fL follows the replica
     - ``lna_ac`` prints ig_pa; row ``band_low`` at ff_hot
     - full run: ``band_low`` met at every corner
   * - DR8
     - Re-trimming at each corner hides code drift
     - medium
     - make target ``fused-drift``
     - not built (release 3)
     - pending
   * - DR9
     - CI time
     - medium
     - one transient a run (DR21)
     - CI's time recorded in the README
     - CI run recorded in the README
   * - DR10
     - Multiplier body junction forward-biased under hum
     - medium
     - wells biased from the quad's own source through diodes; capacitive well divider
     - ``mult_dc``; own row ``mult_fwd_bias``
     - full run: 0.042 V at ff_hot (limit 0.15)
   * - R2.1
     - Hysteresis of the wrong sign makes DET chatter
     - high
     - HYS = NOT DET: rising threshold Iu*(P + 2 + CODE), falling Iu*(P + CODE), pedestal P = 1
     - ``comp_tran``
     - full run: met at every corner
   * - R2.2
     - The NEO core is never drawn as one layout
     - medium
     - ``neo_core`` drawn whole by ``layout/neo_core.tcl``
     - ``signoff/neo_core.toml`` (DRC, LVS, extraction, row ``core_psi_tap``); two planted faults
     - SIGNOFF PASS; the whole-chip benches do not use the extracted core yet (pending ``drawn_core``)
   * - R2.3
     - The search counts DET left high by the previous code
     - high
     - DET ignored for 1 ms after each code change
     - ``tests/test_bench_scripts.py`` (a pulse after each code change keeps no bit)
     - tests pass
   * - R2.4
     - The low-pass has a CMFB loop with no ports and no stability row
     - medium
     - two single-ended halves of unity DC gain, no CMFB loop
     - ``lpf_ac``
     - fc 1.42 to 1.53 kHz over the corners
   * - DR11
     - The "1 mV" tap is 6 to 8% larger at PAD
     - medium
     - the pad's source pre-shaped from the chip's own input current (``benches/inc/pad.inc``)
     - own rows ``tap_peak``, ``hum_peak``; ``tests/test_pad.py``
     - full run: 1.000 mV and 3.000 mV at every corner
   * - DR12
     - A large tap fires DET three times and leaves the chain offset
     - high
     - not built yet: pseudo-resistors with a wider linear range
     - an ``events`` bench (not built)
     - pending ``events``
   * - DR13
     - The amplifier compresses under hum
     - medium
     - not built yet (as DR12)
     - an ``events`` row on the gain under hum (not built)
     - pending ``events``
   * - DR14
     - The trim range ends at ff_hot
     - high
     - not done yet: the weak-inversion VDS of 4 UT at ff_hot and a re-chosen pedestal
     - rows ``min_tap``, ``min_tap_mismatch``; an own row on the code found (not added)
     - full run: ``min_tap`` 0.9375 mV at ff_hot (code 0); pending
   * - DR15
     - The comparator is judged against a stand-in
     - medium
     - not done yet: thresholds against the real subtractor
     - ``comp_tran`` (stand-in still)
     - pending with DR14
   * - DR16
     - Every trim trial starts from its own operating point
     - medium
     - the search now runs in one transient with the measurements after it, as the trim logic will; the logic itself comes in release 3
     - ``detect``, ``hum``, ``mintap``
     - full run: one operating point a run; the codes found moved down (design notes)
   * - DR17
     - A bias cascode is in triode at ss_cold
     - medium
     - not done yet
     - a chip operating-point bench (not built)
     - pending ``headroom``
   * - DR18
     - The noise row is near its physical floor
     - high
     - three recorded attempts (design notes)
     - row ``noise``
     - full run: 15.0 / 13.3 / 19.3 uVrms after three attempts (25.4 / 18.2 / 38.3 at first); out of reach within 80 pF of Cin, pending with its best figure
   * - DR19
     - Whole-chip runs stop or crawl
     - high
     - bench step guard (X in 100 ns and 1 us bands, IPSI and DET in 1 us bands), code inputs ramped over 1 us; the cause is ngspice's OSDI devices, which have no limiting and retry from the failed iterate (design notes)
     - every whole-chip figure at every corner and in every sample
     - full run: 3 of 29 whole-chip runs stopped (start-up at ss_cold, samples 5 and 17), against 0 in a run before the noise attempts; open
   * - DR20
     - Documents disagree with the runs
     - medium
     - the results tables written from one run's spec/table.md by ``doc/tables.py``
     - ``tests/test_tables.py``
     - README and datasheet tables from the full run
   * - DR21
     - The CI budget can't close with release 1's benches
     - high
     - the 30 ms search, taps 5 ms apart, bisections of four taps, every figure of a sample from its one run, all in one transient
     - CI's CPU-minutes recorded
     - CI run recorded in the README (145 CPU-minutes before)
   * - DR22
     - The model's agreement row can't fail after trim
     - medium
     - agreement judged before trim
     - the model bench (not built)
     - pending (release 3)
   * - DR23
     - The block diagram joined Ct to PAD
     - high
     - Ct on the summing node; the diagram redrawn
     - the trim search through the real Ct path
     - the search trims through Ct at every corner and in every sample
   * - DR24
     - The subtractor's current at the comparator's trip level sets the threshold (3.4 nA at ff_hot)
     - high
     - most of it was the gate tunnelling of the subtractor's 600 um2 PMOS mirror, not only its output slope: the mirror split into 30 + 30 units of 0.8u/10u, NMOS cascodes MCA/MCO gated at PA, the sense device one such unit
     - row ``sub_trip`` (``ipsi_dc``), rows ``min_tap``, ``trim_code``
     - run of 022e43b: 0.051 / 0.007 / 0.002 nA at ss_cold / tt / ff_hot; the planted fault (cascode gate on its drain) gives 0.217 / 0.249 / 0.233 nA at tt / ss_cold / ff_hot (signoff sim of a patched copy); no sample row yet (pending ``sub_trip_mismatch``)
   * - DR25
     - Weak-inversion devices below 4 UT at ff_hot
     - medium
     - DIFF's MNB and copies 0.15u/180u; bias cascode reference MNRC 0.3u/40u; band-pass diodes sized for 4 UT; the bias replica's 250 pA diodes MNRB/MNRD at 0.15u/200u stay low, two fixes tried
     - row ``headroom_wi`` (``headroom``)
     - headroom runs of this release: 5.23 / 8.96 / 1.87 UT at tt / ss_cold / ff_hot; open at ff_hot (MNRB/MNRD)
   * - DR17
     - (again) Bias cascodes MCM1/MCM2 in triode at ss_cold
     - medium
     - the multiplier's IB pin one VSG below VDD, its gate level from a separate replica branch
     - row ``headroom_cascode``
     - 392 / 221 / 581 mV of margin at tt / ss_cold / ff_hot
   * - DR26
     - Hum over mismatch from the multiplier's inner gate offset
     - high
     - the band-pass cuts hum at the operator (psi of 3 mV hum 0.005 nA against 1.2 at tt); the gate offsets measured, no larger diodes needed
     - rows ``mult_offset_gate``, ``mult_offset_well`` (20 samples), ``hum_mismatch``
     - mult_offset: gate offsets up to 0.84 mV, wells up to 0.30 mV (samples 3 and 5 have no operating point); no detection from hum at the three corners and in 17 samples (three stopped), clean-clone run of 82d256f
   * - DR27
     - Block benches judge IPSI through stand-ins
     - medium
     - comp_tran, neo_tran, ipsi_dc, mult_dc, mult_offset, diff_ac, diff_cmfb_stb and bpf_ac load their block with the real next stage; neo_tran and bpf_ac hold IPSI at the trip level through a bench source to read its current
     - the benches' decks
     - done in the decks
   * - DR28
     - Quads centred for one pairing of three
     - medium
     - second pass of the layout (ABCD/DCBA)
     - LVS and the extracted core's psi
     - second pass drawn: each quad device in two halves, ABCD/DCBA, dummy rows and columns, p+ ring; LVS passes
   * - DR29
     - Inner nets carry 157 fF of wiring each
     - medium
     - explicit symmetric routes with a grounded track
     - rows ``core_psi_tap``, ``core_psi_agree``
     - explicit tracks with VSS shields: the extracted core gives 90.0 to 91.6% of the schematic's psi (open, limit 95)
   * - DR30
     - The layout script holds a general channel router
     - low
     - explicit routes per net
     - the layout script
     - done: tracks and risers listed per net
   * - DR31
     - The core is three times its needed area
     - low
     - rows abutted, channels shared
     - row ``core_area``
     - 0.316 mm2 against 0.08 (open): the plates and devices side by side need more; the devices under the plates are not drawn
   * - DR32
     - No substrate ring at the body-driven quads
     - medium
     - p+ ring and strip at VSS
     - DRC and the core's psi
     - drawn: a p+ ring at VSS around each quad and strips between the well columns; DRC passes
   * - DR33
     - Coupling capacitors drawn upside down
     - low
     - plates as in the schematic
     - LVS
     - done: CG and CB have their top plates on the inner nodes in both schematic and layout
   * - DR34
     - A tap on hum fires twice or not at all
     - high
     - the low-pass becomes the band-pass ``bpf`` (2nd-order high-pass near 290 Hz, 2nd-order low-pass near 1.45 kHz from one gm/C)
     - rows ``events_*`` (``events``), ``bpf_*`` (``bpf_ac``)
     - bpf_ac rows met at the three corners; events: one pulse for every tap on 5 mV hum at tt and ff_hot, once the bench's hum envelopes were held (the tap lost before sat on 15 mV); the ss_cold run stopped at 43.6 ms (clean-clone run of 82d256f)
   * - DR35
     - A large tap gives two or three pulses
     - high
     - DET blanking in comp: a rise of the comparator passes only 1.5 ms after its last fall; the pseudo-resistor's wider range tried and dropped
     - rows ``events_pulses_max``, ``events_det_high``
     - one pulse per tap at tt; two for the 20 mV tap at ff_hot, its second piece of psi after the blanking (open); DET high 1.24 ms at most (clean-clone run of 82d256f)
   * - DR36
     - Band-pass corners that move apart leave the trim range
     - medium
     - both corners from one gm/C, every gm a count of 1 nA units
     - rows ``bpf_ratio``, ``bpf_psi_factor``
     - ratio 4.90 to 5.15 and psi factor 0.95 to 1.08 at the three corners
   * - DR37
     - The 0.2 nA rule alone does not close the trim range at ff_hot
     - high
     - DR25 and DR24 first; then Iu 0.77 nA, no pedestal, and about 4.5 nA into IPSI from the comparator, for the samples' spread of the trim point (3.5 nA sigma)
     - rows ``trim_code``, ``trim_code_mismatch``, ``trim_tap_psi``
     - trim tap psi 9.92 / 8.44 / 5.08 nA (ss_cold / tt / ff_hot); codes 15 / 13 / 10 at the corners, 6 to 24 over 17 samples, three samples stopped (open) (clean-clone run of 82d256f)
   * - DR38
     - 10 mV of hum under a tap exceeds the amplifier's swing
     - low
     - the events rule covers hum up to 5 mV
     - the events bench
     - 5 mV hum is compressed at x by the pseudo-resistors (x reaches 198 mV against 312 at tt); a 1 mV tap at every phase of it is still detected at tt and ff_hot
   * - DR39
     - The power budget's sum was misstated
     - low
     - fixed in the plan's table
     - row ``power``
     - run of 022e43b: 5.98 uW at tt
