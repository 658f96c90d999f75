* diff_cmfb_stb: common-mode feedback loop of each differentiator, Tian probe at CMO/CMI
* Both differentiators sit in chain position (lpf before DIFF1, DIFF2 behind it, 2 pF
* stand-ins for each multiplier pin until mult exists). Each CMFB loop is opened at its
* CMO/CMI port pair by a Tian probe (series 0 V source from CMI to CMO, shunt current into
* CMI), which keeps the DC operating point: T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)).
* pm_deg: the worse phase margin of the two loops (pm_d1_deg, pm_d2_deg each); t0_db_dK is the
* loop gain at 0.1 Hz, fu_dK its unity-gain frequency.
Vdd vdd 0 {vdd}
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
Vip sp vcm dc 0
Vin sn vcm dc 0
Rsp sp xp 5k
Rsn sn xn 5k
* bias currents sunk from the IB pins (bench sinks, nominal values)
Ilpf ibl 0 10n
Id1 ibd1 0 25n
Id2 ibd2 0 25n
xlpf vdd 0 xp xn xfp xfn ibl lpf
xd1 vdd 0 xfp xfn xdp xdn vcm ibd1 cmo1 cmi1 diff
xd2 vdd 0 xdp xdn xddp xddn vcm ibd2 cmo2 cmi2 diff
* Tian probes
Vp1 cmi1 cmo1 dc 0 ac 0
Ip1 0 cmi1 dc 0 ac 0
Vp2 cmi2 cmo2 dc 0 ac 0
Ip2 0 cmi2 dc 0 ac 0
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
echo "figures from the schematics of lpf and diff, estimated wire loads, 2 pF stand-ins for mult pins"
foreach k 1 2
  alter @vp{$k}[acmag]=1
  alter @ip{$k}[acmag]=0
  ac dec 40 0.1 10meg
  let v1 = v(cmi$k)
  let i1 = i(vp$k)
  set pv = $curplot
  alter @vp{$k}[acmag]=0
  alter @ip{$k}[acmag]=1
  ac dec 40 0.1 10meg
  let v2 = v(cmi$k)
  let i2 = i(vp$k)
  let t = -1/(1 - 1/(2*({$pv}.i1*v2 - {$pv}.v1*i2) + {$pv}.v1 + i2))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac t0_db_d{$k} find tdb at=0.1
  meas ac fu_d{$k} when tdb=0 fall=1
  meas ac ph_u_d{$k} find tph at=fu_d{$k}
  let pm = 180 + ph_u_d{$k}
  set pm$k = "$&pm"
  alter @ip{$k}[acmag]=0
end
echo "pm_d1_deg = $pm1"
echo "pm_d2_deg = $pm2"
let a = $pm1
let b = $pm2
let pm_deg = min(a, b)
print pm_deg
.endc
.end
