mult_dc: multiplier K, gate and body linear range, resting Ipsi offset, well forward bias under hum
* MULT1 (x1) takes the test signals; MULT2 (x2) rests; both feed the subtractor, as in neo_core.
* Each multiplier input is driven from VCM through 1 MOhm (stand-in for the bpf / diff output).
* IPSI ends in the comparator with its threshold DAC at code 8, as in the chip; the resting offset
* is the subtractor's input difference (I1P - I1N) - (I2P - I2N), read by ammeters on the four lines.
Vdd vdd 0 {vdd}
.param sweep=1 hum=0
* bias block, its absent users' pins held at VDD
Iref vdd iref 100n
xbias vdd 0 iref vcm vpr ibo ibl ibd1 ibd2 ib1 ib2 ibc iu bias
Vuo ibo vdd 0
Vul ibl vdd 0
Vud1 ibd1 vdd 0
Vud2 ibd2 vdd 0
* MULT1 drivers: one transient plays the whole product sweep as 92 segments of 600 us from 1 ms:
* segment j = 4n + q steps the gates by +-a_g(n)/2 a side and the wells by +-a_b(n)/2 a side (signs
* sg, sb of quadrant q) with a 10 us edge, holds 300 us and returns to rest over 100 us (a 10 us
* return of the 520 mV well step stopped the run at ff_hot), 200 us before the next step. n = 0..9
* sweeps a_g from 10 to 100 mV with a_b = 20 mV; n = 10..22 sweeps a_b from 40 to 520 mV with
* a_g = 10 mV. A segment's response is read 280 to 300 us after its step, less the 20 us before it.
* (One transient: 92 transients, each after its own 3 ms settling start, took 27 CPU-minutes.)
* hum adds 60 Hz to the wells in a run of its own (sweep = 0).
.param tseg=600u tsw=1m
* each from the time alone (segment, amplitude index, quadrant, edge window), never from a node of
* its own, so that no Newton iterate moves a floor() across an integer
.func jseg(t) {floor((t - tsw)/tseg)}
.func nseg(t) {floor((t - tsw)/(4*tseg))}
.func qseg(t) {floor((t - tsw)/tseg) - 4*floor((t - tsw)/(4*tseg))}
.func wseg(t) {(t >= tsw && t < tsw + 92*tseg) ? min(1, max(0, (t - tsw - floor((t - tsw)/tseg)*tseg)/10u)) - min(1, max(0, (t - tsw - floor((t - tsw)/tseg)*tseg - 300u)/100u)) : 0}
Bag ag 0 V = sweep*wseg(time)*(nseg(time) < 10 ? 0.01*(nseg(time) + 1) : 0.01)*(qseg(time) == 1 || qseg(time) == 3 ? -1 : 1)
Bab ab 0 V = sweep*wseg(time)*(nseg(time) < 10 ? 0.02 : 0.04*(nseg(time) - 9))*(qseg(time) >= 2 ? -1 : 1)
Rag ag 0 1meg
Rab ab 0 1meg
Bgp gps 0 V = v(vdd)/2 + v(ag)/2
Bgn gns 0 V = v(vdd)/2 - v(ag)/2
Bbp bpx 0 V = v(vdd)/2 + v(ab)/2
Bbn bnx 0 V = v(vdd)/2 - v(ab)/2
Vhp bps bpx sin(0 {hum/2} 60 0 0 0)
Vhn bns bnx sin(0 {-hum/2} 60 0 0 0)
Rgp gps gp1 1meg
Rgn gns gn1 1meg
Rbp bps bp1 1meg
Rbn bns bn1 1meg
* MULT2 inputs at rest
Vcm2 cm2 0 {vdd/2}
Rg2p cm2 gp2 1meg
Rg2n cm2 gn2 1meg
Rb2p cm2 bp2 1meg
Rb2n cm2 bn2 1meg
x1 vdd 0 gp1 gn1 bp1 bn1 iop1 ion1 ib1 mult
x2 vdd 0 gp2 gn2 bp2 bn2 iop2 ion2 ib2 mult
* ammeters between the multipliers and the subtractor
Vap iop1 i1p 0
Van ion1 i1n 0
Vcp iop2 i2p 0
Vcn ion2 i2n 0
xs vdd 0 i1p i1n i2p i2n ipsi sub
xdac vdd 0 iu 0 vdd 0 0 0 hys ith idac
xcomp vdd 0 ipsi ith ibc det hys comp
* step guards (benches/va/stepguard.va), as in the whole-chip benches: the sweep's large steps move
* IPSI across the comparator's trip level, and a 2 us step across its Schmitt's snap stopped the run
* (at nodes iref and ibc, at ff_hot, with DET high and the Schmitt's input mid-swing)
.include inc/guards.inc
Ngxf vdd xcomp.x guard_fast
Ngx vdd xcomp.x guard_logic
Ngd vdd det guard_logic
Ngds vdd det guard_snap
Ngi vdd ipsi guard_ipsi
* the operating point of the AC-coupled quads (pA paths at the gate and well nodes) fails gmin and
* source stepping at reltol = 1e-4 (ss_cold) and falls into a transient op: this deck solves at 1e-3
.option reltol=1e-3
.option noopiter gminsteps=0 srcsteps=0
.save v(det) i(vap) i(van) i(vcp) i(vcn) v(ipsi) v(x1.s) v(x1.bp_i) v(x1.bn_i) v(x1.gp_i) v(x1.gl) v(i1p) v(vdd) v(ib1)
.control
set num_threads=1
* IPSI, between the subtractor's push-pull output and the threshold mirror, leaves Newton without
* convergence, and ngspice's default transient start then left the chain unsettled, so that the
* first steps failed; 3 ms of 2 us steps settle it, as in the whole-chip benches. Newton, gmin and
* source stepping, which fail, are skipped by the netlist options above, which outlive `reset`.
optran 0 0 0 2u 3m 0
echo "figures from the schematics of bias, mult, sub, idac and comp, estimated wire and plate loads"
* ---- the sweep: one transient, the resting point read just before the first segment
tran 2u 56.4m 0 2u
let dd = i(vap) - i(van)
let ipsi_t = (i(vap) - i(van) - i(vcp) + i(vcn))*1e9
let mult_t = dd*1e9
let vdsq_t = v(x1.s) - v(i1p)
let vdst_t = v(vdd) - v(x1.s)
let vgd_t = v(x1.gp_i) - v(x1.gl)
meas tran ipsi_rest find ipsi_t at=0.99m
meas tran mult_rest find mult_t at=0.99m
meas tran vds_quad find vdsq_t at=0.99m
meas tran vds_tail find vdst_t at=0.99m
meas tran vg_drop find vgd_t at=0.99m
echo "ipsi_offset_na = $&ipsi_rest"
* ---- product: four quadrants of each step (+-a_g on the gates, +-a_b on the wells)
let ag = vector(10)*0.01 + 0.01
let ab = vector(13)*0.04 + 0.04
let pg = vector(10)
let pb = vector(13)
let sg = vector(4)
let sb = vector(4)
let sg[0] = 1
let sg[1] = -1
let sg[2] = 1
let sg[3] = -1
let sb[0] = 1
let sb[1] = 1
let sb[2] = -1
let sb[3] = -1
let n = 0
while n < 23
  if n < 10
    let a_g = ag[n]
    let a_b = 0.02
  else
    let a_g = 0.01
    let a_b = ab[n-10]
  end
  let acc = 0
  let q = 0
  while q < 4
    let ts = 1m + (4*n + q)*600u
    let f0 = ts - 20u
    let t0e = ts - 2u
    let f1 = ts + 280u
    let t1e = ts + 300u
    meas tran d0 avg dd from=$&f0 to=$&t0e
    meas tran d1 avg dd from=$&f1 to=$&t1e
    let acc = acc + sg[q]*sb[q]*(d1 - d0)
    let q = q + 1
  end
  if n < 10
    let pg[n] = acc/4/(a_g*a_b)
  else
    let pb[n-10] = acc/4/(a_g*a_b)
  end
  let n = n + 1
end
let k_ua_v2 = pg[0]*1e6
let rg = pg/pg[0]
let rb = pb/pb[0]
print pg pb rg rb
* linear range: differential amplitude where the product falls 10% below its small-signal slope
let gate_range_mv = 0
let i = 1
while i < 10
  if rg[i] < 0.9
    if gate_range_mv = 0
      let gate_range_mv = 1e3*(ag[i-1] + (ag[i]-ag[i-1])*(rg[i-1]-0.9)/(rg[i-1]-rg[i]))
    end
  end
  let i = i + 1
end
let body_range_mv = 0
let i = 1
while i < 13
  if rb[i] < 0.9
    if body_range_mv = 0
      let body_range_mv = 1e3*(ab[i-1] + (ab[i]-ab[i-1])*(rb[i-1]-0.9)/(rb[i-1]-rb[i]))
    end
  end
  let i = i + 1
end
print ipsi_rest mult_rest vds_quad vds_tail vg_drop
echo "k_ua_v2 = $&k_ua_v2"
echo "gate_range_mv = $&gate_range_mv"
echo "body_range_mv = $&body_range_mv"
* ---- 3 mV hum: 188 mV differential 60 Hz on MULT1's well pins, two cycles
alterparam sweep = 0
alterparam hum = 0.188
reset
tran 20u 34m
let fwdp = vecmax(v(x1.s) - v(x1.bp_i))
let fwdn = vecmax(v(x1.s) - v(x1.bn_i))
let swing_mv = 1e3*(vecmax(v(x1.bp_i)) - vecmin(v(x1.bp_i)))/2
let fwd_bias_v = fwdp
if fwdn > fwdp
  let fwd_bias_v = fwdn
end
echo "well_swing_side_mv = $&swing_mv"
echo "fwd_bias_v = $&fwd_bias_v"
.endc
.end
