* The whole chip in its bench: pad model, reference current, kit buffers on every
* logic-to-analog edge, and DET loaded by one kit buffer (the trim logic's input).
* The deck sets these parameters (its .control may alterparam them):
*   c4v..c0v, ten        code bits and TEST_EN at the buffer inputs (0 or 1)
*   atap ntap t0 tper    taps at PAD: peak (V), count, first peak (s), spacing (s)
*   ahum thum            60 Hz hum at PAD: peak (V), start of its one-cycle onset (s)
*   atapin ntapin ttapin tpin   test taps on TAPIN: peak (V), count, first peak, spacing
* During a run, a search stops the transient, moves the code bits and TEST_EN with
* inc/setcode.inc, alters the tap peaks (the DC sources vatap and vatapin) and resumes.
* default: the nominal code 13, near the trim point at tt
.param c4v=0 c3v=1 c2v=1 c1v=0 c0v=1 ten=0
.param atap=0 ntap=10 t0=10m tper=10m ahum=0 thum=5m
.param atapin=0 ntapin=1 ttapin=3m tpin=5m
* A tap is a Gaussian of 0.5 ms full width at half maximum: sigma = 0.5 ms/2.355.
.param sig=0.2123m

* --- reference current: the bench's 100 nA; with compliance = 1 (start-up bench) it comes
* from VDD with 0.2 V of compliance for the first ms, since a real reference can't push its
* current while the supply is below the pin. The kinks of that limit stopped whole-chip runs
* at DET edges (node IREF, in mismatch samples), so it ends once the supply is up, and the
* other benches take a plain source.
.param compliance=0
Bref vdd iref I = compliance > 0.5 && time < 1m ? 100n*min(1, max(0, (v(vdd) - v(iref))/0.2)) : 100n

* --- pad model and the taps and hum at PAD (inc/pad.inc) ---
.include pad.inc

* --- the production test taps on TAPIN, from a 1 kOhm source ---
Vatapin atapin 0 {atapin}
Bkt tapint 0 V = floor((time-ttapin+tpin/2)/tpin)
Rkt tapint 0 1meg
Bt pt 0 V = (floor(v(tapint)+0.5) >= 0 && floor(v(tapint)+0.5) < ntapin ? v(atapin)*exp(-(time-ttapin-floor(v(tapint)+0.5)*tpin)^2/(2*sig^2)) : 0)
Rt pt tapin 1k

* --- code bits and TEST_EN through kit buffers (real CMOS edges into real loads) ---
.include code.inc
xb4 c4 c4i vdd 0 sg13g2_buf_1
xb3 c3 c3i vdd 0 sg13g2_buf_1
xb2 c2 c2i vdd 0 sg13g2_buf_1
xb1 c1 c1i vdd 0 sg13g2_buf_1
xb0 c0 c0i vdd 0 sg13g2_buf_1
xbt test_en tei vdd 0 sg13g2_buf_1

* --- the detector, DET loaded by one buffer input ---
xdut vdd 0 padin tapin test_en iref c4 c3 c2 c1 c0 det sortapsense
xbd detb det vdd 0 sg13g2_buf_1

* --- step guards on the comparator and on code changes, Newton clamps on the comparator (inc/guards.inc) ---
.include guards.inc
Ngxf vdd xdut.xcomp.x guard_fast
Ngx vdd xdut.xcomp.x guard_logic
Ngd vdd det guard_logic
Ngds vdd det guard_snap
Ngi vdd xdut.ipsi guard_ipsi
Ngc vdd gch guard_fast
Bclamp_p1_hi xdut.xcomp.p1 vdd I = clamp_hi(v(xdut.xcomp.p1), v(vdd))
Bclamp_p1_lo 0 xdut.xcomp.p1 I = clamp_lo(v(xdut.xcomp.p1))
Bclamp_n1_hi xdut.xcomp.n1 vdd I = clamp_hi(v(xdut.xcomp.n1), v(vdd))
Bclamp_n1_lo 0 xdut.xcomp.n1 I = clamp_lo(v(xdut.xcomp.n1))
Bclamp_cmp_hi xdut.xcomp.cmp vdd I = clamp_hi(v(xdut.xcomp.cmp), v(vdd))
Bclamp_cmp_lo 0 xdut.xcomp.cmp I = clamp_lo(v(xdut.xcomp.cmp))
Bclamp_qb_hi xdut.xcomp.qb vdd I = clamp_hi(v(xdut.xcomp.qb), v(vdd))
Bclamp_qb_lo 0 xdut.xcomp.qb I = clamp_lo(v(xdut.xcomp.qb))
Bclamp_nq_hi xdut.xcomp.nq vdd I = clamp_hi(v(xdut.xcomp.nq), v(vdd))
Bclamp_nq_lo 0 xdut.xcomp.nq I = clamp_lo(v(xdut.xcomp.nq))
Bclamp_blkb_hi xdut.xcomp.blkb vdd I = clamp_hi(v(xdut.xcomp.blkb), v(vdd))
Bclamp_blkb_lo 0 xdut.xcomp.blkb I = clamp_lo(v(xdut.xcomp.blkb))
Bclamp_ct_hi xdut.xcomp.ct vdd I = clamp_hi(v(xdut.xcomp.ct), v(vdd))
Bclamp_ct_lo 0 xdut.xcomp.ct I = clamp_lo(v(xdut.xcomp.ct))
Bclamp_hys_hi xdut.hys vdd I = clamp_hi(v(xdut.hys), v(vdd))
Bclamp_hys_lo 0 xdut.hys I = clamp_lo(v(xdut.hys))
Bclamp_det_hi det vdd I = clamp_hi(v(det), v(vdd))
Bclamp_det_lo 0 det I = clamp_lo(v(det))
Bclamp_ipsi_hi xdut.ipsi vdd I = clamp_hi(v(xdut.ipsi), v(vdd))
Bclamp_ipsi_lo 0 xdut.ipsi I = clamp_lo(v(xdut.ipsi))
Bclamp_ith_hi xdut.ith vdd I = clamp_hi(v(xdut.ith), v(vdd))
Bclamp_ith_lo 0 xdut.ith I = clamp_lo(v(xdut.ith))

* --- tolerance: at reltol = 1e-3 some runs stopped at a DET edge ('timestep too small' with
* steps of 1e-17 s, Newton failing at every size: start-up at ss_cold, mismatch samples); at
* 1e-4 those runs finished, for about 13% more time
.option reltol=1e-4
* --- gmin: after the failed operating point every transistor terminal keeps ngspice's gmin
* (1 pS) to ground for the whole transient, a few pA at the pA nodes (the band-pass taps,
* the multipliers' inner nodes). A whole run at 1 fS (with a band-pass clamp then on trial)
* stopped at DET edges in mintap at tt and in samples 2 and 12 before it was cut; whole runs
* at 1 pS stop in one or two samples, so it stays at ngspice's default. That leak lifts the
* band-pass outputs at ss_cold (design notes, "Band-pass output drift in the chip").

* --- operating point: ngspice's Newton, gmin and source stepping all fail on the whole chip
* at every corner, though each block alone converges: two loops defeat them, the amplifier
* into the band-pass (the band-pass's high-pass integrators hold its inputs' level through
* pA-scale paths) and the subtractor's push-pull output into the comparator's threshold
* mirror at IPSI (both sides near a nA, with the Schmitt and its latch behind). Its fallback,
* a transient, then starts from their last iterate: 3 ms of it settle the bias, the
* threshold and the chain (ngspice's own 10 us left IU, ITH and the chain unsettled), in
* 1 us steps. Skipping the three failing steps saved 17 s a run, but the transient then
* started from zero and stopped at its first point in some mismatch samples and at ff_hot,
* so they stay (`reset` restores them after the `optran 0 0 0` below).
.control
optran 0 0 0 1u 3m 0
.endc

.include ../../spice/sortapsense.spice
