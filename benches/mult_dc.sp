mult_dc: multiplier K, gate and body linear range, resting Ipsi offset, well forward bias under hum
* MULT1 (x1) takes the test signals; MULT2 (x2) rests; both feed the subtractor, as in neo_core.
* Each multiplier input is driven from VCM through 1 MOhm (stand-in for the bpf / diff output).
* IPSI ends in the comparator with its threshold DAC at code 8, as in the chip; the resting offset
* is the subtractor's input difference (I1P - I1N) - (I2P - I2N), read by ammeters on the four lines.
Vdd vdd 0 {vdd}
.param vg=0 vb=0 hum=0
* bias block, its absent users' pins held at VDD
Iref vdd iref 100n
xbias vdd 0 iref vcm vpr ibo ibl ibd1 ibd2 ib1 ib2 ibc iu bias
Vuo ibo vdd 0
Vul ibl vdd 0
Vud1 ibd1 vdd 0
Vud2 ibd2 vdd 0
* MULT1 drivers: steps of +-vg/2 and +-vb/2 a side at 50 us (10 us edges); hum adds 60 Hz to the body
Vgp gps 0 pulse({vdd/2} {vdd/2+vg/2} 50u 10u 10u 1 2)
Vgn gns 0 pulse({vdd/2} {vdd/2-vg/2} 50u 10u 10u 1 2)
Vbp bpx 0 pulse({vdd/2} {vdd/2+vb/2} 50u 10u 10u 1 2)
Vbn bnx 0 pulse({vdd/2} {vdd/2-vb/2} 50u 10u 10u 1 2)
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
* the operating point of the AC-coupled quads (pA paths at the gate and well nodes) fails gmin and
* source stepping at reltol = 1e-4 (ss_cold) and falls into a transient op: this deck solves at 1e-3
.option reltol=1e-3
.save i(vap) i(van) i(vcp) i(vcn) v(ipsi) v(x1.s) v(x1.bp_i) v(x1.bn_i) v(x1.gp_i) v(x1.gl) v(i1p) v(vdd) v(ib1)
.control
set num_threads=1
* IPSI, between the subtractor's push-pull output and the threshold mirror, leaves Newton without
* convergence at ss_cold, and ngspice's default transient start then left the chain unsettled, so
* that the first steps failed; 3 ms of 1 us steps settle it, as in the whole-chip benches.
optran 0 0 0 1u 3m 0
echo "figures from the schematics of bias, mult, sub, idac and comp, estimated wire and plate loads"
* vectors made before the first analysis live in the constant plot; results cross runs as variables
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
let q = 0
let acc = 0
let a_g = 0
let a_b = 0
* ---- resting point
op
let ipsi_rest = (i(vap) - i(van) - i(vcp) + i(vcn))*1e9
let mult_rest = (i(vap)-i(van))*1e9
let vds_quad = v(x1.s) - v(i1p)
let vds_tail = v(vdd) - v(x1.s)
let vg_drop = v(x1.gp_i) - v(x1.gl)
print ipsi_rest mult_rest vds_quad vds_tail vg_drop
set ipsi_off = "$&ipsi_rest"
destroy
echo "ipsi_offset_na = $ipsi_off"
* ---- product: four quadrants of a step (+-a_g on the gates, +-a_b on the wells), response at 300 us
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
    let vgq = a_g*sg[q]
    let vbq = a_b*sb[q]
    alterparam vg = $&vgq
    alterparam vb = $&vbq
    reset
    tran 2u 300u
    let dd = i(vap) - i(van)
    meas tran d0 avg dd from=30u to=48u
    meas tran d1 avg dd from=280u to=300u
    let dq = d1 - d0
    set dqs = "$&dq"
    destroy
    let acc = acc + sg[q]*sb[q]*$dqs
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
echo "k_ua_v2 = $&k_ua_v2"
echo "gate_range_mv = $&gate_range_mv"
echo "body_range_mv = $&body_range_mv"
* ---- 3 mV hum: 188 mV differential 60 Hz on MULT1's well pins, two cycles
alterparam vg = 0
alterparam vb = 0
alterparam hum = 0.188
reset
tran 20u 34m
let fwdp = vecmax(v(x1.s) - v(x1.bp_i))
let fwdn = vecmax(v(x1.s) - v(x1.bn_i))
let swing_mv = 1e3*(vecmax(v(x1.bp_i)) - vecmin(v(x1.bp_i)))/2
set fp = "$&fwdp"
set fn = "$&fwdn"
set sw = "$&swing_mv"
destroy
let fwd_bias_v = $fp
if $fn > $fp
  let fwd_bias_v = $fn
end
echo "well_swing_side_mv = $sw"
echo "fwd_bias_v = $&fwd_bias_v"
.endc
.end
