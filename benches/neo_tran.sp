* neo_tran: the operator's current for taps and hum (lpf + neo_core, transistors)
* x is driven differentially around VCM from a 5 kOhm source a side, as the amplifier's
* output would be: a tap of 0.7 mV at PAD (x = 43.75 mV peak, Gaussian, 0.5 ms FWHM) at 5 ms,
* one of 1 mV (62.5 mV) at 15 ms, then 3 mV of hum (187.5 mV at x, 60 Hz) with a one-cycle
* raised-cosine onset from 25 ms and five full cycles. IPSI is held near the comparator's trip
* level by a bench source, whose current is Ipsi. Bias currents are bench sinks at nominal.
* Figures: ipsi_rest_na (resting offset), ipsi_tap07_na and ipsi_tap1_na (peak above rest),
* ipsi_hum_na (highest above rest under hum); the margin between the trim tap and hum.
Vdd vdd 0 {vdd}
.param sig=0.2123m g=62.5
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
Bw humw 0 V = time <= 25m ? 0 : (time < 25m+1/60 ? 0.5*(1-cos(pi*60*(time-25m))) : 1)
Rw humw 0 1meg
Bx xs 0 V = g*(0.7m*exp(-(time-5m)^2/(2*sig^2)) + 1m*exp(-(time-15m)^2/(2*sig^2)) + 3m*v(humw)*sin(2*pi*60*(time-25m)))
Rx xs 0 1meg
Bp sp 0 V = v(vcm) + v(xs)/2
Bn sn 0 V = v(vcm) - v(xs)/2
Rsp sp xp 5k
Rsn sn xn 5k
Ilpf ibl 0 10n
Id1 ibd1 0 25n
Id2 ibd2 0 25n
Im1 ibm1 0 50n
Im2 ibm2 0 50n
xlpf vdd 0 xp xn xfp xfn ibl lpf
xneo vdd 0 xfp xfn vcm ibd1 ibd2 ibm1 ibm2 ipsi neo_core
Vpsi ipsi 0 {vdd-0.55}
.include ../spice/neo_core.spice
.save v(xfp) v(xfn) i(vpsi) v(xneo.xdp) v(xneo.xdn) v(xneo.xddp) v(xneo.xddn)
.control
tran 20u 125m 0 20u
echo "figures from the schematics of lpf, diff, mult and sub, estimated wire loads; x from a bench source"
let ipsi = i(vpsi)*1e9
meas tran ipsi_rest avg ipsi from=1m to=3m
meas tran ipsi_pk07 max ipsi from=3m to=9m
meas tran ipsi_pk1 max ipsi from=13m to=19m
meas tran ipsi_pkhum max ipsi from=25m to=125m
let ipsi_rest_na = ipsi_rest
let ipsi_tap07_na = ipsi_pk07 - ipsi_rest
let ipsi_tap1_na = ipsi_pk1 - ipsi_rest
let ipsi_hum_na = ipsi_pkhum - ipsi_rest
let hum_margin = ipsi_tap07_na/ipsi_hum_na
print ipsi_rest_na ipsi_tap07_na ipsi_tap1_na ipsi_hum_na hum_margin
.endc
.end
