* diff_ac: both differentiators in chain position: tau, pole, output impedance, supply current
* Chain: differential source (5 kOhm a side, VCM = VDD/2 through 100 kOhm) -> bpf -> DIFF1 ->
* DIFF2, loaded as in neo_core: DIFF1 drives DIFF2's input and MULT1's gate and body pins, DIFF2
* drives MULT2's gate pins, the bpf drives MULT2's body pins; the multipliers feed the subtractor
* and IPSI ends in the comparator with its threshold DAC at code 8.
* tau = |x'/xf|/(2 pi f) at 300 Hz (tau_ms, DIFF1; tau_d2_ms, DIFF2); tau_flat_pct is the
* change of DIFF1's tau from 100 Hz to 1 kHz. pole: where |x'/xf|/(2 pi f tau) falls to 0.707.
* rout: differential half-circuit output impedance at 1 kHz, a differential test current
* into OUTP/OUTN with the input at rest; the larger of the two differentiators.
Vdd vdd 0 {vdd}
Vm1 vdd vdd1 0
Vm2 vdd vdd2 0
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
Vip sp vcm dc 0 ac 0.5
Vin sn vcm dc 0 ac -0.5
Rsp sp xp 5k
Rsn sn xn 5k
* bias currents sunk from the IB pins (bench sinks, nominal values)
Ilpf ibl 0 10n
Id1 ibd1 0 25n
Id2 ibd2 0 25n
Im1 ibm1 0 50n
Im2 ibm2 0 50n
Iu iu 0 10n
Icb ibc 0 10n
xbpf vdd 0 xp xn xfp xfn ibl bpf
xd1 vdd1 0 xfp xfn xdp xdn vcm ibd1 cm1 cm1 diff
xd2 vdd2 0 xdp xdn xddp xddn vcm ibd2 cm2 cm2 diff
* LOADS
xm1 vdd 0 xdp xdn xdp xdn i1p i1n ibm1 mult
xm2 vdd 0 xddp xddn xfp xfn i2p i2n ibm2 mult
xs vdd 0 i1p i1n i2p i2n ipsi sub
xdac vdd 0 iu 0 vdd 0 0 0 hys ith idac
xcomp vdd 0 ipsi ith ibc det hys comp
* output test currents (AC only, off for the transfer run)
It1p 0 xdp dc 0 ac 0
It1n 0 xdn dc 0 ac 0
It2p 0 xddp dc 0 ac 0
It2n 0 xddn dc 0 ac 0
.control
set num_threads=1
* IPSI, between the subtractor's push-pull output and the threshold mirror, leaves Newton without
* convergence at ss_cold; ngspice then falls back to a transient start, which must be long
* enough for the differentiators' outputs to settle (its default left them 0.6 V low).
optran 0 0 0 1u 5m 0
echo "figures from the schematics of bpf, diff, mult, sub, idac and comp, estimated wire and plate loads"
op
let i1 = i(vm1)*1e9
let i2 = i(vm2)*1e9
set i1 = "$&i1"
set i2 = "$&i2"
let cmo1 = v(cm1)
let ocm1 = (v(xdp)+v(xdn))/2
let ocm2 = (v(xddp)+v(xddn))/2
print cmo1 ocm1 ocm2
ac dec 40 10 100k
let w = 2*pi*frequency
let t1 = abs((v(xdp)-v(xdn))/(v(xfp)-v(xfn)))/w
let t2 = abs((v(xddp)-v(xddn))/(v(xdp)-v(xdn)))/w
meas ac tau1_s find t1 at=300
meas ac tau2_s find t2 at=300
meas ac tau1_100 find t1 at=100
meas ac tau1_1k find t1 at=1k
let n1 = t1/tau1_s
let n2 = t2/tau2_s
meas ac pole1_hz when n1=0.7071 fall=last
meas ac pole2_hz when n2=0.7071 fall=last
meas ac peak1 max n1
meas ac peak2 max n2
let tau_ms = tau1_s*1e3
let tau_d2_ms = tau2_s*1e3
let tau_flat_pct = 100*(tau1_1k - tau1_100)/tau1_100
let pole_khz = pole1_hz/1e3
let pole_d2_khz = pole2_hz/1e3
print tau_ms tau_d2_ms tau_flat_pct pole_khz pole_d2_khz
* output impedance: signal off, differential test current at each output pair
alter @vip[acmag]=0
alter @vin[acmag]=0
alter @it1p[acmag]=0.5
alter @it1n[acmag]=-0.5
alter @it2p[acmag]=0.5
alter @it2n[acmag]=-0.5
ac dec 10 100 10k
let z1 = abs(v(xdp)-v(xdn))/2
let z2 = abs(v(xddp)-v(xddn))/2
meas ac rout1 find z1 at=1k
meas ac rout2 find z2 at=1k
let rout_d1_mohm = rout1/1e6
let rout_d2_mohm = rout2/1e6
let rout_mohm = max(rout_d1_mohm, rout_d2_mohm)
print rout_d1_mohm rout_d2_mohm rout_mohm
echo "i_diff1_na = $i1"
echo "i_diff2_na = $i2"
.endc
.end
