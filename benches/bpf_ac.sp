bpf_ac: the band-pass between the amplifier and the operator, loaded by neo_core
* x comes from a differential source around VCM with 5 kOhm a side, as the amplifier's output
* would be. The bias leaf, fed with the chip's IREF = 100 nA, sets VCM and every IB pin.
* A second operator, with its own bias leaf, is driven by release 1's low-pass as its measured
* response (2nd-order Butterworth, unity gain, fc 1.53 kHz at tt and ss_cold, 1.42 kHz at
* ff_hot). psi_factor is the trim tap's psi current through bpf over the same through that
* low-pass; each operator's IPSI is held at VDD - 0.55 V, its comparator's trip level.
* One transient holds the signals: the 0.7 mV trim tap at 6 ms and a 1 mV tap at 14 ms; from
* 20 ms a 20 mV tone at 720 Hz on 60 Hz hum of 0, 400 and 600 mV, 25 ms each; from 95 ms the
* tone alone at 800 mV. The second operator sees the taps only.
Vdd vdd 0 {vdd}
Vml vdd vddl 0
.param sig=0.2123m
.option reltol=1e-4

* SOURCE
Btap tap 0 V = 43.75m*exp(-(time-6m)^2/(2*sig^2)) + 62.5m*exp(-(time-14m)^2/(2*sig^2))
Rtap tap 0 1meg
Bhum hum 0 V = (time < 20m ? 0 : time < 45m ? 0 : time < 70m ? 0.4 : time < 95m ? 0.6 : 0)*sin(2*pi*60*(time-20m))
Rhum hum 0 1meg
Btone tone 0 V = (time < 20m ? 0 : time < 95m ? 0.02 : 0.8)*sin(2*pi*720*(time-20m))
Rtone tone 0 1meg
Vsig s 0 dc 0 ac 1
Bsum st s V = v(tap) + v(hum) + v(tone)
Bp sp 0 V = v(vcm) + v(st)/2
Bn sn 0 V = v(vcm) - v(st)/2
Rsp sp xp 5k
Rsn sn xn 5k

* BIAS
Iref vdd iref 100n
xbias vdd 0 iref vcm vpr ib_ota ib_bpf ib_d1 ib_d2 ib_m1 ib_m2 ib_cmp iu bias
Vota ib_ota vdd 0
Vcmp ib_cmp vdd 0
Viu iu vdd 0

* BAND-PASS AND ITS LOAD
xbpf vddl 0 xp xn xfp xfn ib_bpf bpf
xneo vdd 0 xfp xfn vcm ib_d1 ib_d2 ib_m1 ib_m2 ipsi neo_core
Vpsi ipsi 0 {vdd-0.55}
.include ../spice/neo_core.spice

* RELEASE 1'S LOW-PASS AND A SECOND OPERATOR
* An RLC section: w0 = 1/sqrt(L C), Q = sqrt(L/C)/R = 0.707
.param flpr={vdd > 1.23 ? 1.42k : 1.53k}
.param cref=1n lref={1/((6.28319*flpr)**2*cref)} rref={sqrt(2*lref/cref)}
Rref tap sr1 {rref}
Lref sr1 sr {lref}
Cref sr 0 {cref}
Iref2 vdd iref2 100n
xbias2 vdd 0 iref2 vcm2 vpr2 ib2_ota ib2_bpf ib2_d1 ib2_d2 ib2_m1 ib2_m2 ib2_cmp iu2 bias
Vota2 ib2_ota vdd 0
Vbpf2 ib2_bpf vdd 0
Vcmp2 ib2_cmp vdd 0
Viu2 iu2 vdd 0
Brp rp 0 V = v(vcm2) + v(sr)/2
Brn rn 0 V = v(vcm2) - v(sr)/2
xneo2 vdd 0 rp rn vcm2 ib2_d1 ib2_d2 ib2_m1 ib2_m2 ipsi2 neo_core
Vpsi2 ipsi2 0 {vdd-0.55}

.save v(xp) v(xn) v(xfp) v(xfn) v(vcm) i(vml) v(rp) v(rn) i(vpsi) i(vpsi2)
.save v(xneo.xdp) v(xneo.xdn) v(xneo.xddp) v(xneo.xddn)
.save v(xneo2.xdp) v(xneo2.xdn) v(xneo2.xddp) v(xneo2.xddn)
.control
set num_threads=1
echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), bias and bpf from their schematics, estimated wire loads"

* OPERATING POINT
* The taps inside bpf reach their DC level through leak diodes only, which the DC solution
* can't always find (ss_cold): the operating point is the end of a 12 ms transient from
* zero, by which bpf has settled at every corner.
optran 0 0 0 10u 12m 0
op
let ibpf = i(vml)*1e9
let ofs = 1000*(v(xfp) - v(xfn))
let cmdrop = 1000*(v(vcm) - (v(xfp) + v(xfn))/2)
let rest = v(xfp)
echo "i_bpf_na = $&ibpf"
echo "out_offset_mv = $&ofs"
echo "out_cm_below_vcm_mv = $&cmdrop"
set rest = "$&rest"

* CORNERS AND GAIN
ac dec 40 10 100k
let hdb = db((v(xfp)-v(xfn))/(v(xp)-v(xn)))
meas ac gain_db max hdb
let hcut = gain_db - 3.0103
meas ac hp_hz when hdb=hcut rise=1
meas ac lp_hz when hdb=hcut fall=1
meas ac att_60_db find hdb at=60
meas ac att_10k_db find hdb at=10k
set gain = "$&gain_db"
set hp = "$&hp_hz"
set lp = "$&lp_hz"
set att60 = "$&att_60_db"
set att10k = "$&att_10k_db"

* SIGNALS
* steps of 1/1600 of a hum period, so that each DFT window holds 1600 samples
tran 10.4167u 101m 0 10.4167u

* psi currents above their rest, x' and x'' of the 1 mV tap, output swing
let ipsi_a = 1e9*i(vpsi)
let ipsi_b = 1e9*i(vpsi2)
meas tran rest_a avg ipsi_a from=2m to=4m
meas tran rest_b avg ipsi_b from=2m to=4m
meas tran peak_a max ipsi_a from=4m to=9m
meas tran peak_b max ipsi_b from=4m to=9m
let psiv = (v(xneo.xdp)-v(xneo.xdn))^2 - (v(xfp)-v(xfn))*(v(xneo.xddp)-v(xneo.xddn))
let psivr = (v(xneo2.xdp)-v(xneo2.xdn))^2 - (v(rp)-v(rn))*(v(xneo2.xddp)-v(xneo2.xddn))
meas tran pv max psiv from=4m to=9m
meas tran pvr max psivr from=4m to=9m
let xd = abs(v(xneo.xdp)-v(xneo.xdn))
let xdd = abs(v(xneo.xddp)-v(xneo.xddn))
let xdr = abs(v(xneo2.xdp)-v(xneo2.xdn))
let xddr = abs(v(xneo2.xddp)-v(xneo2.xddn))
meas tran xd_pk max xd from=12m to=17m
meas tran xdd_pk max xdd from=12m to=17m
meas tran xdr_pk max xdr from=12m to=17m
meas tran xddr_pk max xddr from=12m to=17m
let psi_tap = peak_a - rest_a
let psi_rel = peak_b - rest_b
let psi_v = pv/pvr
let xdm = 1000*xd_pk
let xddm = 1000*xdd_pk
let xdq = xd_pk/xdr_pk
let xddq = xdd_pk/xddr_pk
set psitap = "$&psi_tap"
set psirel = "$&psi_rel"
set psiv = "$&psi_v"
set xdm = "$&xdm"
set xddm = "$&xddm"
set xdq = "$&xdq"
set xddq = "$&xddq"
meas tran out_max max v(xfp) from=98m to=101m
meas tran out_min min v(xfp) from=98m to=101m
let swing = 1000*(out_max - $rest)
if $rest - out_min < out_max - $rest
  let swing = 1000*($rest - out_min)
end
set swing = "$&swing"

* gain to the tone on each hum level, by a DFT over the last hum period of each
let d = v(xfp)-v(xfn)
linearize d
let w = 2*pi*720
set glist = ( )
foreach t0 28.3333m 53.3333m 78.3333m
  let i0 = floor($t0/10.4167u + 0.5)
  let i1 = i0 + 1599
  let tt = time[i0,i1]
  let dd = d[i0,i1]
  let h1 = 2*sqrt(mean(dd*cos(w*tt))^2 + mean(dd*sin(w*tt))^2)
  let g = 20*log10(h1/0.02)
  set glist = ( $glist $&g )
end

* FIGURES
* swing_mv is the smaller of OUTP's excursions above and below its rest under the 800 mV
* tone, a lower bound where the output does not clip there.
* linear_mv is the hum level (differential peak at x) at which the tone's gain has fallen
* 1 dB below its gain without hum, interpolated between the levels run.
compose hv values 0 400 600
compose gv values $glist
let linear_mv = hv[2]
if gv[2] < gv[0] - 1
  let linear_mv = hv[1] + 200*(gv[1] - gv[0] + 1)/(gv[1] - gv[2])
end
if gv[1] < gv[0] - 1
  let linear_mv = 400*1/(gv[0] - gv[1])
end
if gv[2] >= gv[0] - 1
  echo "the tone's gain stays within 1 dB up to the largest hum level run"
end
let tone_gain_db = gv[0]
let tone_gain_hum400_db = gv[1]
let tone_gain_hum600_db = gv[2]
let hp_hz = $hp
let lp_hz = $lp
let lp_hp_ratio = lp_hz/hp_hz
let gain_db = $gain
let att_60_db = $att60
let att_10k_db = $att10k
let swing_mv = $swing
let psi_tap_na = $psitap
let psi_release1_na = $psirel
let psi_factor = psi_tap_na/psi_release1_na
let psi_v_factor = $psiv
let xd_tap1_mv = $xdm
let xdd_tap1_mv = $xddm
let xd_over_release1 = $xdq
let xdd_over_release1 = $xddq
print hp_hz lp_hz lp_hp_ratio gain_db att_60_db att_10k_db
print tone_gain_db tone_gain_hum400_db tone_gain_hum600_db linear_mv swing_mv
print psi_tap_na psi_release1_na psi_factor psi_v_factor
print xd_tap1_mv xdd_tap1_mv xd_over_release1 xdd_over_release1
.endc
.end
