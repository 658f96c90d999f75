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
     - full run: ``band_low`` met; ``noise`` unmet, 13.2 to 19.1 uVrms (see DR18)
   * - DR2
     - Noise at x'' times hum fires DET
     - high
     - ``lpf`` ahead of the differentiators, their poles 4 to 10 kHz
     - own row ``neo_noise``
     - full run: 0.149 mV at tt against 1.2, with the band-pass ahead of the operator (DR34); met
   * - DR3
     - Trim range off-centre; DAC unit near leakage
     - medium
     - Iu 0.3 nA (first attempt at DR14), long-L switches leaking 0.27% of Iu at ff_hot
     - ``idac_dc``; rows ``min_tap``
     - full run: codes 12 / 14 / 9 at tt / ss_cold / ff_hot and 4 to 20 over the 20 samples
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
     - full run: in all 20 samples 3 of 3 taps detected, no extra detection, 0.675 to 0.712 mV after trim and no detection from the hum; met
   * - DR6
     - No current hysteresis in the comparator
     - high
     - 2 Iu of hysteresis, the threshold falling once DET is high (R2.1)
     - ``comp_tran``; own rows ``comp_hysteresis``, ``comp_single_rise``, ``comp_single_fall``
     - full run: 1.76 to 1.86 nA (Iu 0.77 nA), one edge each way on a noisy crossing at every corner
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
     - HYS = NOT CMP: rising threshold Iu*(2 + CODE), falling Iu*CODE (the pedestal went with DR37)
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
     - DET blanking in comp (a rise passes only about 2 ms after the comparator last fell); the pseudo-resistors' wider linear range tried and dropped
     - ``events`` bench, rows ``events_*``
     - full run: one pulse for the 1 and 20 mV taps at every corner, two for the 5 mV tap at ss_cold and ff_hot (open); the 1 mV tap 10 ms after the 20 mV tap detected once and no detection from the hum at every corner; pending ``pr_linear_range``
   * - DR13
     - The amplifier compresses under hum
     - medium
     - the band-pass ahead of the operator (DR34); the amplifier's compression under 5 mV of hum measured (DR38)
     - rows ``events_pulses_min``, ``events_pulses_max``
     - full run: every 1 mV tap on 5 mV of hum at 50 and 60 Hz gives one pulse at tt and ff_hot; at ss_cold the taps after 100 ms give none, the band-pass outputs having drifted to VDD (open)
   * - DR14
     - The trim range ends at ff_hot
     - high
     - DR25 and DR24 first; then Iu 0.77 nA, no pedestal and about 4.5 nA into IPSI from the comparator (DR37)
     - rows ``min_tap``, ``min_tap_mismatch``, ``trim_code``, ``trim_code_mismatch``
     - full run: ``min_tap`` 0.675 to 0.712 mV and codes 9 to 14 at the corners; the samples as DR5
   * - DR15
     - The comparator is judged against a stand-in
     - medium
     - ``comp_tran`` loads idac and comp with the real band-pass and core at rest
     - ``comp_tran``
     - full run: thresholds, hysteresis and single edges met at every corner; the delay row open on the drawn core (88 to 93 us against 50, IPSI's wiring)
   * - DR16
     - Every trim trial starts from its own operating point
     - medium
     - the search now runs in one transient with the measurements after it, as the trim logic will; the logic itself comes in release 3
     - ``detect``, ``hum``, ``mintap``
     - full run: one operating point a run; the codes found moved down (design notes)
   * - DR17
     - A bias cascode is in triode at ss_cold
     - medium
     - see DR17 (again), below
     - row ``headroom_cascode``
     - see DR17 (again), below
   * - DR18
     - The noise row is near its physical floor
     - high
     - three recorded attempts (design notes)
     - row ``noise``
     - full run: 13.64 / 13.19 / 19.13 uVrms after three attempts (25.4 / 18.2 / 38.3 at first); out of reach within 80 pF of Cin, pending with its best figure
   * - DR19
     - Whole-chip runs stop or crawl
     - high
     - bench step guards; smooth Newton clamps on the comparator's nodes (junction diodes there stopped runs themselves); the cause is ngspice's OSDI devices, which have no limiting and retry from the failed iterate (design notes)
     - every whole-chip figure at every corner and in every sample
     - full run: no whole-chip run stopped (of 29), against 3 in the clean-clone run of 82d256f; the stops move with any change, so open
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
     - row ``sub_trip`` (``ipsi_dc``), rows ``min_tap``, ``trim_code``; the planted slip now in the comparator (``comp_threshold_mirror_short``, row ``ith_headroom``)
     - full run: 0.055 / 0.046 / 0.029 nA at tt / ss_cold / ff_hot with the extracted core; the subtractor's planted slip no longer moves a figure, since the chip benches simulate the drawn core (listed as not caught); no sample row (pending ``sub_trip_mismatch``)
   * - DR25
     - Weak-inversion devices below 4 UT at ff_hot
     - medium
     - DIFF's MNB and copies 0.15u/180u; bias cascode reference MNRC 0.3u/40u; band-pass diodes sized for 4 UT; the bias replica's 250 pA diodes MNRB/MNRD at 0.15u/200u stay low, two fixes tried
     - row ``headroom_wi`` (``headroom``)
     - full run: 5.23 / 8.96 / 1.87 UT at tt / ss_cold / ff_hot; open at ff_hot (MNRB/MNRD)
   * - DR17
     - (again) Bias cascodes MCM1/MCM2 in triode at ss_cold
     - medium
     - the multiplier's IB pin one VSG below VDD, its gate level from a separate replica branch
     - row ``headroom_cascode``
     - full run: 392 / 221 / 581 mV of margin at tt / ss_cold / ff_hot
   * - DR26
     - Hum over mismatch from the multiplier's inner gate offset
     - high
     - the band-pass cuts hum at the operator (psi of 3 mV hum 0.005 nA against 1.2 at tt); the gate offsets measured, no larger diodes needed
     - rows ``mult_offset_gate``, ``mult_offset_well`` (20 samples), ``hum_mismatch``
     - full run: gate offsets up to 0.91 mV, wells up to 0.31 mV in 18 samples (samples 12 and 16 have no operating point); no detection from hum at the three corners and in the 20 samples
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
     - second and third passes drawn: each quad device in two halves, ABCD/DCBA, dummy rows and columns, p+ ring; LVS passes
   * - DR29
     - Inner nets carry 157 fF of wiring each
     - medium
     - explicit symmetric routes with a grounded track
     - rows ``core_psi_tap``, ``core_psi_agree``
     - third pass: the extracted core gives 92.8 / 93.9 / 93.3% of the schematic's psi (open, limit 95); inner nets at 111 to 126 fF
   * - DR30
     - The layout script holds a general channel router
     - low
     - explicit routes per net
     - the layout script
     - done: tracks and risers listed per net
   * - DR31
     - The core is three times its needed area
     - low
     - capacitors over the devices, leaves in three bands
     - row ``core_area``
     - third pass: 0.157 mm2 against 0.08 (open); the device decks, each row with its own channel, set it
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
     - bpf_ac rows met at the three corners; events: one pulse for every tap on 5 mV hum at tt and ff_hot; at ss_cold none after 100 ms (band-pass output drift, open) (full run)
   * - DR35
     - A large tap gives two or three pulses
     - high
     - DET blanking in comp: a rise of the comparator passes only about 2 ms after its last fall; the pseudo-resistor's wider range tried and dropped
     - rows ``events_pulses_max``, ``events_det_high``
     - full run: one pulse per tap at tt; at ss_cold and ff_hot the 5 mV tap gives two (open); DET high 1.60 ms at most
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
     - full run: trim tap psi 8.26 / 9.51 / 4.93 nA (tt / ss_cold / ff_hot); codes 12 / 14 / 9 at the corners, 4 to 20 over the 20 samples; met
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
   * - DR40
     - Trim search with PAD not held at VSS or started early finds a wrong code
     - medium
     - none in the circuit; stated in the datasheet's Trim
     - scratch transient at ff_hot, 14ad66a
     - gain within 2% from 133 ms; 200 ms wait
