* lpf_ac: the low-pass in its chain position: DC gain, -3 dB corner, linearity, supply current
* Source: the amplifier's output modelled as a differential source with 5 kOhm a side at
* VCM (VDD/2 through 100 kOhm). Load: DIFF1 (the real leaf, with DIFF2 behind it) and
* MULT2's body pins. Until mult exists, each multiplier pin is a 2 pF stand-in capacitor.
* Linearity: total harmonic distortion of a 500 Hz sine (the band of a tap) at the output,
* at 100, 200 and 300 mV peak differential; lin_mv is the peak level at 1% THD. Also 200 mV at
* 60 Hz, the hum (188 mV at x under 3 mV hum): thd_hum_pct.
Vdd vdd 0 {vdd}
Vml vdd vddl 0
.param amp=0.2 fs=500
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
Vip sp vcm dc 0 ac 0.5 sin(0 {amp/2} {fs})
Vin sn vcm dc 0 ac -0.5 sin(0 {-amp/2} {fs})
Rsp sp xp 5k
Rsn sn xn 5k
* bias currents sunk from the IB pins (bench sinks, nominal values)
Ilpf ibl 0 10n
Id1 ibd1 0 25n
Id2 ibd2 0 25n
xlpf vddl 0 xp xn xfp xfn ibl lpf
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
.save v(xp) v(xn) v(xfp) v(xfn) i(vml)
.control
set num_threads=1
echo "figures from the schematics of lpf and diff, estimated wire loads, 2 pF stand-ins for mult pins"
op
let ilpf = i(vml)*1e9
set ilpf = "$&ilpf"
ac dec 40 1 100k
let hdb = db((v(xfp)-v(xfn))/(v(xp)-v(xn)))
meas ac gain_db find hdb at=10
let hcut = gain_db - 3.0103
meas ac fc_hz when hdb=hcut fall=1
meas ac att_10k_db find hdb at=10k
* linearity: THD by a DFT over four whole periods (4 to 12 ms) at three levels
set lev = ( 100 200 300 )
foreach a $lev
  alterparam amp={$a/1000}
  reset
  tran 5u 12m 4m
  let d = v(xfp)-v(xfn)
  linearize d
  let n = length(d) - 1
  let dd = d[0,n-1]
  let tt = time[0,n-1]
  let hsq = 0
  let h1 = 0
  foreach k 1 2 3 4 5
    let re = mean(dd*cos(2*pi*500*$k*tt))
    let im = mean(dd*sin(2*pi*500*$k*tt))
    let hk = 2*sqrt(re^2 + im^2)
    if $k = 1
      let h1 = hk
    else
      let hsq = hsq + hk^2
    end
  end
  let thd = 100*sqrt(hsq)/h1
  set thd_$a = "$&thd"
end
* hum: 200 mV peak differential at 60 Hz, two whole periods after 20 ms
alterparam amp=0.2
alterparam fs=60
reset
tran 20u 53.3333m 20m
let d = v(xfp)-v(xfn)
linearize d
let n = length(d) - 1
let dd = d[0,n-1]
let tt = time[0,n-1]
let hsq = 0
let h1 = 0
foreach k 1 2 3 4 5
  let re = mean(dd*cos(2*pi*60*$k*tt))
  let im = mean(dd*sin(2*pi*60*$k*tt))
  let hk = 2*sqrt(re^2 + im^2)
  if $k = 1
    let h1 = hk
  else
    let hsq = hsq + hk^2
  end
end
let thd = 100*sqrt(hsq)/h1
echo "thd_hum_pct = $&thd"
echo "i_lpf_na = $ilpf"
echo "thd_100mv_pct = $thd_100"
echo "thd_200mv_pct = $thd_200"
echo "thd_300mv_pct = $thd_300"
* peak differential level at 1% THD, by interpolation between the measured levels
let t1 = $thd_100
let t2 = $thd_200
let t3 = $thd_300
if t3 < 1
  let lin = 300
  echo "THD stays under 1% up to the largest level measured (300 mV)"
else
  if t2 < 1
    let lin = 200 + 100*(1 - t2)/(t3 - t2)
  else
    let lin = 100 + 100*(1 - t1)/(t2 - t1)
  end
end
echo "lin_mv = $&lin"
.endc
.end
