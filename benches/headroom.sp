* headroom: weak-inversion and cascode VDS of the whole detector at rest
* The chip settles at code 13 (nominal) with no tap (inc/chip.inc starts it from a 3 ms transient, in place
* of ngspice's operating point), then rests 25 ms more; the figures are taken at the
* last point. VPR needs that long: the transient start leaves it near 1 V, and Irep = 250 pA
* discharges the replica MRP's 300 gates (about 20 pF); at 5 ms it was still 0.4 V high.
* weak_vds_ut is the worst VDS/UT over every weak-inversion diode and its copies,
* with a figure for each block beside it. cascode_margin_mv is the worst VDS - max(VDSAT, 4 UT)
* - 50 mV over the bias block's NMOS cascodes, VDSAT being the PSP model's own vdss at the
* device's operating point.
* neo_core's inner nets are probed by their names in its extracted netlist (xdiff1_nb for
* xdiff1/nb), which signoff does not map below the top level: this bench needs the drawn
* core and fails with --schematic.
Vdd vdd 0 {vdd}
.include inc/chip.inc
But ut 0 V = 8.617333e-5*(temper + 273.15)
.save v(ut) v(iref) v(vdd) v(xdut.ib_cmp) v(xdut.ib_d1) v(xdut.ib_d2) v(xdut.ib_lpf) v(xdut.ib_m1)
.save v(xdut.ib_m2) v(xdut.ib_ota) v(xdut.ith) v(xdut.iu) v(xdut.vcm) v(xdut.vpr) v(xdut.xbias.npa)
.save v(xdut.xbias.npb)
.save v(xdut.xbias.nr) v(xdut.xbias.xcmp) v(xdut.xbias.xd1) v(xdut.xbias.xd2)
.save v(xdut.xbias.xlpf) v(xdut.xbias.xiu) v(xdut.xbias.xm1) v(xdut.xbias.xm2) v(xdut.xbias.xota)
.save v(xdut.xcomp.nb) v(xdut.xfn) v(xdut.xfp)
.save v(xdut.xneo.cmd1) v(xdut.xneo.cmd2) v(xdut.xneo.i1n)
.save v(xdut.xneo.i1p) v(xdut.xneo.i2n) v(xdut.xneo.i2p) v(xdut.xneo.xddn) v(xdut.xneo.xddp)
.save v(xdut.xneo.xdiff1_nb) v(xdut.xneo.xdiff1_s1) v(xdut.xneo.xdiff1_tc) v(xdut.xneo.xdiff1_tg)
.save v(xdut.xneo.xdiff1_xn) v(xdut.xneo.xdiff1_xp) v(xdut.xneo.xdiff1_yn) v(xdut.xneo.xdiff1_yp)
.save v(xdut.xneo.xdiff2_nb) v(xdut.xneo.xdiff2_s1) v(xdut.xneo.xdiff2_tc) v(xdut.xneo.xdiff2_tg)
.save v(xdut.xneo.xdiff2_xn) v(xdut.xneo.xdiff2_xp) v(xdut.xneo.xdiff2_yn) v(xdut.xneo.xdiff2_yp)
.save v(xdut.xneo.xdn) v(xdut.xneo.xdp) v(xdut.xneo.xmult1_gl) v(xdut.xneo.xmult1_nrd)
.save v(xdut.xneo.xmult1_s) v(xdut.xneo.xmult2_gl) v(xdut.xneo.xmult2_nrd) v(xdut.xneo.xmult2_s)
.save v(xdut.xneo.xsub_pa)
.save v(xdut.xbpf.d1n) v(xdut.xbpf.d1p) v(xdut.xbpf.d2n) v(xdut.xbpf.d2p) v(xdut.xbpf.d3n) v(xdut.xbpf.d3p)
.save v(xdut.xbpf.e4n) v(xdut.xbpf.e4p) v(xdut.xbpf.f4n) v(xdut.xbpf.f4p) v(xdut.xbpf.g4n) v(xdut.xbpf.g4p)
.save v(xdut.xbpf.hin) v(xdut.xbpf.hip) v(xdut.xbpf.hpn) v(xdut.xbpf.hpp) v(xdut.xbpf.lin) v(xdut.xbpf.lip)
.save v(xdut.xbpf.nb) v(xdut.xbpf.rd) v(xdut.xbpf.ref) v(xdut.xbpf.t1n) v(xdut.xbpf.t1p) v(xdut.xbpf.t2n)
.save v(xdut.xbpf.t2p) v(xdut.xbpf.t3n) v(xdut.xbpf.t3p) v(xdut.xbpf.t4n) v(xdut.xbpf.t4p) v(xdut.xbpf.trn)
.save v(xdut.xbpf.trp)
.control
set num_threads=1
echo "figures from neo_core's extracted layout (capacitance only), every other leaf from its schematic, estimated wire loads; at rest, code 13"
tran 10u 25m 0 50u
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let ut_end = v(ut)[last]
let wi = 100
set wi_at = none

* BIAS
* reference diode MNR, its units under each cascode, the replica's MNRA, MNRB and MNRD (source at VSS)
let wb = 100
foreach node xdut.xbias.nr xdut.xbias.xota xdut.xbias.xlpf xdut.xbias.xd1 xdut.xbias.xd2 xdut.xbias.xm1 xdut.xbias.xm2 xdut.xbias.xcmp xdut.xbias.xiu xdut.xbias.npa xdut.xbias.npb xdut.vpr
  let vv = v($node)
  let x = vv[last]/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
* the replica's PMOS diodes MPRA and their copy MPRB (source at VDD)
foreach node xdut.xbias.npa xdut.xbias.npb
  let vv = v($node)
  let x = (vdd_end - vv[last])/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
* reference cascode diode MNRC
* MRP is left out: it is the pseudo-resistors' replica, whose VSD is their own VSG.
let vi = v(iref)
let vn = v(xdut.xbias.nr)
let x = (vi[last] - vn[last])/ut_end
echo "vds/ut mnrc $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = mnrc
end
let vc = v(xdut.vcm)
let vp = v(xdut.vpr)
let x = 1e3*(vc[last] - vp[last])
echo "replica MRP: vcm - vpr = $&x mV"
let weak_bias_ut = wb

* DIFF
* NMOS reference MNB, tails MTG and MTC, loads MLD and MLX
let wb = 100
foreach node xdut.xneo.xdiff1_nb xdut.xneo.xdiff1_tg xdut.xneo.xdiff1_tc xdut.xneo.xdiff1_yn xdut.xneo.xdiff1_yp xdut.xneo.xdiff2_nb xdut.xneo.xdiff2_tg xdut.xneo.xdiff2_tc xdut.xneo.xdiff2_yn xdut.xneo.xdiff2_yp
  let vv = v($node)
  let x = vv[last]/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
* PMOS IB diode MB and its copies MR, MT1, MSP, MSN; CMO diode MCO and copies MXP, MXN
foreach node xdut.ib_d1 xdut.xneo.xdiff1_nb xdut.xneo.xdiff1_s1 xdut.xneo.xdp xdut.xneo.xdn xdut.xneo.cmd1 xdut.xneo.xdiff1_xp xdut.xneo.xdiff1_xn xdut.ib_d2 xdut.xneo.xdiff2_nb xdut.xneo.xdiff2_s1 xdut.xneo.xddp xdut.xneo.xddn xdut.xneo.cmd2 xdut.xneo.xdiff2_xp xdut.xneo.xdiff2_xn
  let vv = v($node)
  let x = (vdd_end - vv[last])/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
let weak_diff_ut = wb

* MULT
* PMOS master MA and its copies MT (tail) and MRT
let wb = 100
foreach node xdut.ib_m1 xdut.xneo.xmult1_s xdut.xneo.xmult1_nrd xdut.ib_m2 xdut.xneo.xmult2_s xdut.xneo.xmult2_nrd
  let vv = v($node)
  let x = (vdd_end - vv[last])/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
* NMOS diode MRD and its copy MRS
foreach node xdut.xneo.xmult1_nrd xdut.xneo.xmult1_gl xdut.xneo.xmult2_nrd xdut.xneo.xmult2_gl
  let vv = v($node)
  let x = vv[last]/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
* replica diode MR
let va = v(xdut.ib_m1)
let vg = v(xdut.xneo.xmult1_gl)
let x = (va[last] - vg[last])/ut_end
echo "vds/ut xmult1.mr $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = xmult1.mr
end
let va = v(xdut.ib_m2)
let vg = v(xdut.xneo.xmult2_gl)
let x = (va[last] - vg[last])/ut_end
echo "vds/ut xmult2.mr $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = xmult2.mr
end
* the quads: source S, drains at the subtractor's inputs
let vs = v(xdut.xneo.xmult1_s)
foreach node xdut.xneo.i1p xdut.xneo.i1n
  let vv = v($node)
  let x = (vs[last] - vv[last])/ut_end
  echo "vds/ut xmult1.quad $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = xmult1.quad
  end
end
let vs = v(xdut.xneo.xmult2_s)
foreach node xdut.xneo.i2p xdut.xneo.i2n
  let vv = v($node)
  let x = (vs[last] - vv[last])/ut_end
  echo "vds/ut xmult2.quad $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = xmult2.quad
  end
end
let weak_mult_ut = wb

* BPF
* NMOS diodes and copies from VSS, PMOS diodes, tails and copies from VDD, then the
* diode-connected REF devices and the high-pass followers M2B from their tails
let wb = 100
foreach node xdut.xbpf.nb xdut.xbpf.rd xdut.xbpf.ref xdut.xbpf.d1p xdut.xbpf.d2p xdut.xbpf.hip xdut.xbpf.hpp xdut.xbpf.t3p xdut.xbpf.t4p xdut.xbpf.g4p xdut.xbpf.d1n xdut.xbpf.d2n xdut.xbpf.hin xdut.xbpf.hpn xdut.xbpf.t3n xdut.xbpf.t4n xdut.xbpf.g4n xdut.xfp xdut.xfn
  let vv = v($node)
  let x = vv[last]/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
foreach node xdut.ib_lpf xdut.xbpf.trp xdut.xbpf.trn xdut.xbpf.t1p xdut.xbpf.t2p xdut.xbpf.d3p xdut.xbpf.lip xdut.xbpf.e4p xdut.xbpf.f4p xdut.xbpf.t1n xdut.xbpf.t2n xdut.xbpf.d3n xdut.xbpf.lin xdut.xbpf.e4n xdut.xbpf.f4n
  let vv = v($node)
  let x = (vdd_end - vv[last])/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
let vh = v(xdut.xbpf.trp)
let vl = v(xdut.xbpf.ref)
let x = (vh[last] - vl[last])/ut_end
echo "vds/ut xdut.xbpf.trp-ref $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = xdut.xbpf.trp-ref
end
let vh = v(xdut.xbpf.trn)
let vl = v(xdut.xbpf.ref)
let x = (vh[last] - vl[last])/ut_end
echo "vds/ut xdut.xbpf.trn-ref $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = xdut.xbpf.trn-ref
end
let vh = v(xdut.xbpf.t2p)
let vl = v(xdut.xbpf.hpp)
let x = (vh[last] - vl[last])/ut_end
echo "vds/ut xdut.xbpf.t2p-hpp $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = xdut.xbpf.t2p-hpp
end
let vh = v(xdut.xbpf.t2n)
let vl = v(xdut.xbpf.hpn)
let x = (vh[last] - vl[last])/ut_end
echo "vds/ut xdut.xbpf.t2n-hpn $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = xdut.xbpf.t2n-hpn
end
let weak_bpf_ut = wb

* SUB
* NMOS input diodes MD and the PMOS diode MPD. Its outputs into IPSI (MO, MPO) are left out:
* at rest IPSI sits far from the comparator's trip level, where the threshold rows judge them.
let wb = 100
foreach node xdut.xneo.i1p xdut.xneo.i1n xdut.xneo.i2p xdut.xneo.i2n xdut.xneo.xsub_pa
  let vv = v($node)
  let x = vv[last]/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
let vv = v(xdut.xneo.xsub_pa)
let x = (vdd_end - vv[last])/ut_end
echo "vds/ut xsub.mpd $&x"
let wb = min(wb, x)
if x < wi
  let wi = x
  set wi_at = xsub.mpd
end
let weak_sub_ut = wb

* COMP
* threshold diode MNI and NMOS diode MNB, then the IB diode MPB and its copy MPC.
* The pull-down MNS is left out: it holds X at VSS at rest, an inverter's on device.
let wb = 100
foreach node xdut.ith xdut.xcomp.nb
  let vv = v($node)
  let x = vv[last]/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
foreach node xdut.ib_cmp xdut.xcomp.nb
  let vv = v($node)
  let x = (vdd_end - vv[last])/ut_end
  echo "vds/ut $node $&x"
  let wb = min(wb, x)
  if x < wi
    let wi = x
    set wi_at = $node
  end
end
let weak_comp_ut = wb

* CASCODES
* the bias block's NMOS cascodes: drain at the user's pin, source at its unit mirror
let cm = 1e3
set cm_at = none
let k = 0
foreach dev mcota mclpf mcd1 mcd2 mcm1 mcm2 mccmp mciu
  if k = 0
    let vd = v(xdut.ib_ota)
    let vs = v(xdut.xbias.xota)
  end
  if k = 1
    let vd = v(xdut.ib_lpf)
    let vs = v(xdut.xbias.xlpf)
  end
  if k = 2
    let vd = v(xdut.ib_d1)
    let vs = v(xdut.xbias.xd1)
  end
  if k = 3
    let vd = v(xdut.ib_d2)
    let vs = v(xdut.xbias.xd2)
  end
  if k = 4
    let vd = v(xdut.ib_m1)
    let vs = v(xdut.xbias.xm1)
  end
  if k = 5
    let vd = v(xdut.ib_m2)
    let vs = v(xdut.xbias.xm2)
  end
  if k = 6
    let vd = v(xdut.ib_cmp)
    let vs = v(xdut.xbias.xcmp)
  end
  if k = 7
    let vd = v(xdut.iu)
    let vs = v(xdut.xbias.xiu)
  end
  let vds = vd[last] - vs[last]
  let vdsat = @n.xdut.xbias.x{$dev}.nsg13_lv_nmos[vdss]
  let need = max(vdsat, 4*ut_end) + 0.05
  let y = 1e3*(vds - need)
  echo "$dev: vds $&vds vdsat $&vdsat margin_mv $&y"
  if y < cm
    let cm = y
    set cm_at = $dev
  end
  let k = k + 1
end

echo "worst weak-inversion device at $wi_at; worst cascode $cm_at"
let ut_mv = ut_end*1e3
print ut_mv
print weak_bias_ut weak_diff_ut weak_mult_ut weak_bpf_ut weak_sub_ut weak_comp_ut
let weak_vds_ut = wi
let cascode_margin_mv = cm
print weak_vds_ut cascode_margin_mv
.endc
.end
