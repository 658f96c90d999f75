* neo_noise: noise at x' and x'' (.noise, 1 Hz to 50 kHz), amplifier output noise at x
* The amplifier leaves do not exist yet: its output noise is a bench generator at x, 4 uV/rtHz
* differential (2.83 uV/rtHz a side) flat to 10 kHz, first-order above (architecture, DR2):
* a 1 MOhm resistor's thermal noise, low-passed at 10 kHz by 15.9 pF and amplified 22x by a
* bench VCVS, in series with each side of the 5 kOhm source. Then lpf -> DIFF1 -> DIFF2 in
* chain position; each multiplier pin is a 2 pF stand-in capacitor until mult exists.
* xdd_noise_mv: x'' noise, 1 Hz to 50 kHz (own row <= 1.2 at typical); xd_noise_mv: x';
* x_psd_uv: the generator's density at x, 100 Hz (check of the stand-in).
Vdd vdd 0 {vdd}
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
* amplifier-noise generators (bench)
Rnp ngp 0 1meg
Cnp ngp 0 15.92p
Rnn ngn 0 1meg
Cnn ngn 0 15.92p
Vip sp vcm dc 0 ac 0.5
Vin sn vcm dc 0 ac -0.5
Egp sp2 sp ngp 0 22.0
Egn sn2 sn ngn 0 22.0
Rsp sp2 xp 5k
Rsn sn2 xn 5k
* bias currents sunk from the IB pins (bench sinks, nominal values)
Ilpf ibl 0 10n
Id1 ibd1 0 25n
Id2 ibd2 0 25n
xlpf vdd 0 xp xn xfp xfn ibl lpf
xd1 vdd 0 xfp xfn xdp xdn vcm ibd1 cm1 cm1 diff
xd2 vdd 0 xdp xdn xddp xddn vcm ibd2 cm2 cm2 diff
* stand-ins for mult, 2 pF a pin: MULT2 body on xf, MULT1 gate and body on x', MULT2 gate on x''
Cm2bp xfp 0 2p
Cm2bn xfn 0 2p
Cm1gp xdp 0 2p
Cm1gn xdn 0 2p
Cm1bp xdp 0 2p
Cm1bn xdn 0 2p
Cm2gp xddp 0 2p
Cm2gn xddn 0 2p
.control
set num_threads=1
echo "figures from the schematics of lpf and diff, estimated wire loads, 2 pF stand-ins for mult pins; amplifier noise from a bench generator"
noise v(xp,xn) vip dec 20 1 1k
let x_psd_uv = noise1.onoise_spectrum[40]*1e6
print x_psd_uv
noise v(xdp,xdn) vip dec 40 1 50k
let xd_noise_mv = onoise_total*1e3
print xd_noise_mv
noise v(xddp,xddn) vip dec 40 1 50k
let xdd_noise_mv = onoise_total*1e3
print xdd_noise_mv
.endc
.end
