* The whole chip in its bench: pad model, reference current, kit buffers on every
* logic-to-analog edge, and DET loaded by one kit buffer (the trim logic's input).
* The deck sets these parameters (its .control may alterparam them):
*   c4v..c0v, ten        code bits and TEST_EN at the buffer inputs (0 or 1)
*   atap ntap t0 tper    taps at PAD: peak (V), count, first peak (s), spacing (s)
*   ahum thum            60 Hz hum at PAD: peak (V), start of its one-cycle onset (s)
*   atapin ttapin        the production test tap on TAPIN: peak (V), time of its peak
.param c4v=0 c3v=1 c2v=0 c1v=0 c0v=0 ten=0
.param atap=0 ntap=10 t0=10m tper=10m ahum=0 thum=5m atapin=0 ttapin=3m
* A tap is a Gaussian of 0.5 ms full width at half maximum: sigma = 0.5 ms/2.355.
.param sig=0.2123m
* The amplifier's input capacitance seen from PAD (Cin 40 pF through the virtual ground,
* plus its 4 pF bottom plate); it only pre-shapes Vs, PAD's own peak is measured.
.param cpad=44p

* --- reference current: the bench's 100 nA, from VDD with 0.2 V of compliance ---
* (a real reference can't push its current while the supply is below the pin: this matters
* only while VDD ramps up in the start-up bench)
Bref vdd iref I = 100n*min(1, max(0, (v(vdd) - v(iref))/0.2))

* --- pad model: Vs behind 100 pF, 2.2 MOhm from PAD to VSS ---
* v(pv) is the voltage wanted at PAD; Vs = v*(1 + Cpad/100p) + integral(v)/220us, so that
* the pad's 100 pF and 2.2 MOhm deliver v at PAD.
Bk tapk 0 V = floor((time-t0+tper/2)/tper)
Rk tapk 0 1meg
Bw humw 0 V = time <= thum ? 0 : (time < thum+1/60 ? 0.5*(1-cos(pi*60*(time-thum))) : 1)
Rw humw 0 1meg
Bv pv 0 V = (v(tapk) >= 0 && v(tapk) < ntap ? atap*exp(-(time-t0-v(tapk)*tper)^2/(2*sig^2)) : 0)
+ + ahum*v(humw)*sin(2*pi*60*(time-thum))
Gi 0 pint pv 0 {1/220u}
Ci pint 0 1
Ri pint 0 1e15
Bs vs 0 V = v(pv)*(1+cpad/100p) + v(pint)
Cs vs pad 100p
Rpad pad 0 2.2meg

* --- the production test tap on TAPIN, from a 1 kOhm source ---
Bt pt 0 V = atapin*exp(-(time-ttapin)^2/(2*sig^2))
Rt pt tapin 1k

* --- code bits and TEST_EN through kit buffers (real CMOS edges into real loads) ---
Vc4 c4i 0 {c4v*vdd}
Vc3 c3i 0 {c3v*vdd}
Vc2 c2i 0 {c2v*vdd}
Vc1 c1i 0 {c1v*vdd}
Vc0 c0i 0 {c0v*vdd}
Vte tei 0 {ten*vdd}
xb4 c4 c4i vdd 0 sg13g2_buf_1
xb3 c3 c3i vdd 0 sg13g2_buf_1
xb2 c2 c2i vdd 0 sg13g2_buf_1
xb1 c1 c1i vdd 0 sg13g2_buf_1
xb0 c0 c0i vdd 0 sg13g2_buf_1
xbt test_en tei vdd 0 sg13g2_buf_1

* --- the detector, DET loaded by one buffer input ---
xdut vdd 0 pad tapin test_en iref c4 c3 c2 c1 c0 det sortapsense
xbd detb det vdd 0 sg13g2_buf_1

* --- step guard (benches/va/stepguard.va): steps of at most 1 us while the comparator
* is deciding, so that no step spans a DET edge; the decks' steps are otherwise capped at
* 10 us. It senses X and DET in a window from 2 mV to VDD - 0.1 V (at rest, code 8, at the
* three corners: X below 0.1 mV or 38 to 42 mV below VDD, DET at a rail) and IPSI in a
* window from VDD - 0.7 V to VDD - 0.4 V around its trip, about VDD - 0.55 V (at rest
* IPSI sits 0.77 to 0.82 V below VDD). It loads none of them.
.model guard_logic stepguard lo=2m hi=0.1 tguard=1u
.model guard_ipsi stepguard lo=-0.7 klo=1 hi=0.4 tguard=1u
Ngx vdd xdut.xcomp.x guard_logic
Ngd vdd det guard_logic
Ngi vdd xdut.ipsi guard_ipsi

* --- operating point: where ngspice's Newton, gmin and source stepping all fail (at ss_cold
* for some codes, in some mismatch samples), its fallback is a transient from zero: 3 ms of
* it settle the bias, the threshold and the chain (ngspice's own 10 us left IU, ITH and the
* chain unsettled), and 1 us steps keep it from stopping (with 10 us steps it stopped).
.control
optran 0 0 0 1u 3m 0
.endc

.include ../../spice/sortapsense.spice
