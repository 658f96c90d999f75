* The pad model with the taps and hum wanted at PAD (tested by tests/test_pad.py): Vs
* behind 100 pF, 2.2 MOhm from PAD to VSS; the chip's pin hangs on padin, through the
* current sense vpsense. Parameters atap ntap t0 tper ahum thum sig (inc/chip.inc).
* A deck may add any further wanted signal at PAD by driving the node humx (B source).
* v(pv) is the voltage wanted at PAD. Vs is pre-shaped from the chip's own input current:
* Vs = v(pv) + Q/100p, Q the charge that the chip and the 2.2 MOhm draw through the 100 pF,
* so PAD follows v(pv) whatever the chip's input impedance at the corner (an error
* decays with 2.2 MOhm * 100 pF = 220 us).
* The tap index is v(tapk) rounded: in the chip's Newton solution v(tapk) sat just below 10,
* passed "< ntap" and gave an eleventh tap at the end of a ten-tap run.
Vatap atap 0 {atap}
Bk tapk 0 V = floor((time-t0+tper/2)/tper)
Rk tapk 0 1meg
Bw humw 0 V = time <= thum ? 0 : (time < thum+1/60 ? 0.5*(1-cos(pi*60*(time-thum))) : 1)
Rw humw 0 1meg
Bv pv 0 V = (floor(v(tapk)+0.5) >= 0 && floor(v(tapk)+0.5) < ntap ? v(atap)*exp(-(time-t0-floor(v(tapk)+0.5)*tper)^2/(2*sig^2)) : 0)
+ + ahum*v(humw)*sin(2*pi*60*(time-thum)) + v(humx)
Rhx humx 0 1meg
Bq 0 qpad I = (i(vpsense) + v(pv)/2.2meg)/100p
Cq qpad 0 1
Rq qpad 0 1meg
Bs vs 0 V = v(pv) + v(qpad)
Cs vs pad 100p
Rpad pad 0 2.2meg
Vpsense pad padin 0

