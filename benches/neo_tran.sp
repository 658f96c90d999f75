* neo_tran: the operator's current for taps and hum (bpf + neo_core, transistors)
* x is driven differentially around VCM from a 5 kOhm source a side, as the amplifier's
* output would be: a tap of 0.7 mV at PAD (x = 43.75 mV peak, Gaussian, 0.5 ms FWHM) at 5 ms,
* one of 1 mV (62.5 mV) at 15 ms, then 3 mV of hum (187.5 mV at x, 60 Hz) with a one-cycle
* raised-cosine onset from 25 ms and five full cycles. IPSI is loaded by idac (code 0) and comp as
* in the chip. A first run at rest ramps a test current into IPSI until the comparator trips
* (as ipsi_dc); the run with taps then holds IPSI at that trip level through a 1 mS bench
* conductance, so that the 0 V source Vsub reads the subtractor's current where the comparator
* decides. Bias currents are bench sinks at nominal.
* Figures: ipsi_rest_na (resting offset), ipsi_tap07_na and ipsi_tap1_na (peak above rest),
* ipsi_hum_na (highest above rest under hum); the margin between the trim tap and hum.
Vdd vdd 0 {vdd}
.param sig=0.2123m g=62.5 signal=0 ramp=1 hold=0 vtrip=0.6
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
Bw humw 0 V = time <= 25m ? 0 : (time < 25m+1/60 ? 0.5*(1-cos(pi*60*(time-25m))) : 1)
Rw humw 0 1meg
Bx xs 0 V = signal*g*(0.7m*exp(-(time-5m)^2/(2*sig^2)) + 1m*exp(-(time-15m)^2/(2*sig^2)) + 3m*v(humw)*sin(2*pi*60*(time-25m)))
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
Iu iu 0 10n
Icb cib 0 10n
xbpf vdd 0 xp xn xfp xfn ibl bpf
xneo vdd 0 xfp xfn vcm ibd1 ibd2 ibm1 ibm2 ipsis neo_core
Vsub ipsis ipsi 0
x1 vdd 0 iu 0 0 0 0 0 hys ith idac
xc vdd 0 ipsi ith cib det hys comp
xbd detb det vdd 0 sg13g2_buf_1
* test ramp (first run), trip-level hold (second run)
Itest vdd ipsi pwl(0 {-10n*ramp} 3m {-10n*ramp} 25m {12n*ramp})
Bhold vdd ipsi I = hold*1m*(vtrip - v(ipsi))
.include ../spice/neo_core.spice
* step guards (benches/va/stepguard.va), as in the whole-chip benches: a step across the
* Schmitt's snap at the trip stopped the first run at ff_hot. The second run holds X at its
* trip, inside their windows, so there they bound nothing (a bound of 1 s is none).
.include inc/guards.inc
Ngxf vdd xc.x guard_fast
Ngx vdd xc.x guard_logic
Ngd vdd det guard_logic
Ngds vdd det guard_snap
.save v(ipsi) v(xc.x) v(vdd) i(vsub) v(xfp) v(xfn)
.control
set num_threads=1
echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), bpf, idac and comp from their schematics, estimated wire loads; x from a bench source"

* ---- trip level at rest
tran 5u 25m
let vh = 0.5*v(vdd)[0]
meas tran t_trip when v(xc.x)=vh fall=1
meas tran v_trip find v(ipsi) at=t_trip
set svtrip = "$&v_trip"
destroy

* ---- taps and hum, IPSI held at the trip level
alterparam signal = 1
alterparam hold = 1
alterparam ramp = 0
alterparam vtrip = $svtrip
alterparam gsnap = 1
alterparam gfast = 1
alterparam glogic = 1
reset
tran 20u 125m 0 20u
let ipsi = i(vsub)*1e9
meas tran ipsi_rest avg ipsi from=1m to=3m
meas tran ipsi_pk07 max ipsi from=3m to=9m
meas tran ipsi_pk1 max ipsi from=13m to=19m
meas tran ipsi_pkhum max ipsi from=25m to=125m
let trip_below_vdd = v(vdd)[0] - $svtrip
let ipsi_rest_na = ipsi_rest
let ipsi_tap07_na = ipsi_pk07 - ipsi_rest
let ipsi_tap1_na = ipsi_pk1 - ipsi_rest
let ipsi_hum_na = ipsi_pkhum - ipsi_rest
let hum_margin = ipsi_tap07_na/ipsi_hum_na
echo "ipsi_trip_below_vdd_v = $&trip_below_vdd"
print ipsi_rest_na ipsi_tap07_na ipsi_tap1_na ipsi_hum_na hum_margin
.endc
.end
