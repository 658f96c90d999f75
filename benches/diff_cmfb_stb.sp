* diff_cmfb_stb: common-mode feedback loop of each differentiator, Tian probe at CMO/CMI
* Both differentiators sit in chain position, loaded as in neo_core (bpf before DIFF1, DIFF2
* behind it, the multipliers on their outputs and on the bpf's, the subtractor, and the comparator
* with its threshold DAC at code 8 on IPSI). Each CMFB loop is opened at its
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
Im1 ibm1 0 50n
Im2 ibm2 0 50n
Iu iu 0 10n
Icb ibc 0 10n
xbpf vdd 0 xp xn xfp xfn ibl bpf
xd1 vdd 0 xfp xfn xdp xdn vcm ibd1 cmo1 cmi1 diff
xd2 vdd 0 xdp xdn xddp xddn vcm ibd2 cmo2 cmi2 diff
* Tian probes
Vp1 cmi1 cmo1 dc 0 ac 0
Ip1 0 cmi1 dc 0 ac 0
Vp2 cmi2 cmo2 dc 0 ac 0
Ip2 0 cmi2 dc 0 ac 0
* the transient start stopped at tt at reltol = 1e-3 once the comparator had its offset branch
.option reltol=1e-4
* LOADS
xm1 vdd 0 xdp xdn xdp xdn i1p i1n ibm1 mult
xm2 vdd 0 xddp xddn xfp xfn i2p i2n ibm2 mult
xs vdd 0 i1p i1n i2p i2n ipsi sub
xdac vdd 0 iu 0 vdd 0 0 0 hys ith idac
xcomp vdd 0 ipsi ith ibc det hys comp
.control
set num_threads=1
* IPSI, between the subtractor's push-pull output and the threshold mirror, leaves Newton without
* convergence at ss_cold; ngspice then falls back to a transient start, which must be long
* enough for the differentiators' outputs to settle (its default left them 0.6 V low).
optran 0 0 0 1u 5m 0
echo "figures from the schematics of bpf, diff, mult, sub, idac and comp, estimated wire and plate loads"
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
