* mult_offset: resting offsets at the inner gate and well nodes of both multipliers
* neo_core as in the chip: bpf ahead of it, x at VCM from a 5 kOhm source a side, IPSI into the
* comparator with its threshold DAC at code 8, every bias current and VCM from the bias block.
* The gates and wells are AC-coupled and biased through leakage diodes: their time constants
* reach a second at ss_cold, so the transient runs 4 s with 20 ms steps after the first ms.
Vdd vdd 0 {vdd}
Rsp vcm xp 5k
Rsn vcm xn 5k

* BIAS
* the ota's pin, its only absent user, is held at VDD
Iref vdd iref 100n
xbias vdd 0 iref vcm vpr ibo ibl ibd1 ibd2 ibm1 ibm2 ibc iu bias
Vuo ibo vdd 0

* CHAIN AND LOADS
xbpf vdd 0 xp xn xfp xfn ibl bpf
xneo vdd 0 xfp xfn vcm ibd1 ibd2 ibm1 ibm2 ipsi neo_core
xdac vdd 0 iu 0 vdd 0 0 0 hys ith idac
xcomp vdd 0 ipsi ith ibc det hys comp
.include ../spice/neo_core.spice

.save v(xneo.xmult1.gp_i) v(xneo.xmult1.gn_i) v(xneo.xmult1.bp_i) v(xneo.xmult1.bn_i)
.save v(xneo.xmult2.gp_i) v(xneo.xmult2.gn_i) v(xneo.xmult2.bp_i) v(xneo.xmult2.bn_i)
.save v(xneo.xmult1.s) v(xneo.xmult2.s) v(xneo.xdp) v(xneo.xdn) v(xneo.xddp) v(xneo.xddn)
.control
set num_threads=1
* IPSI, between the subtractor's push-pull output and the threshold mirror, leaves Newton without
* convergence at ss_cold, and ngspice's default transient start then left the chain unsettled, so
* that the first steps failed. A settling transient starts it: 3 ms of 1 us steps, as in the
* whole-chip benches, left four mismatch samples of the drawn core stopping 0.3 to 0.5 ms into
* the 20 ms-step run (node VCM). With 10 ms of 1 us steps 18 of the 20 samples start; in
* samples 12 and 16 the settling transient itself still fails (open in signoff/pending).
optran 0 0 0 1u 10m 0
echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), bias, bpf, idac and comp from their schematics, estimated wire and plate loads"
tran 1m 4 0 20m
let g1 = v(xneo.xmult1.gp_i) - v(xneo.xmult1.gn_i)
let g2 = v(xneo.xmult2.gp_i) - v(xneo.xmult2.gn_i)
let b1 = v(xneo.xmult1.bp_i) - v(xneo.xmult1.bn_i)
let b2 = v(xneo.xmult2.bp_i) - v(xneo.xmult2.bn_i)
let d1 = v(xneo.xdp) - v(xneo.xdn)
let d2 = v(xneo.xddp) - v(xneo.xddn)
meas tran g1_end find g1 at=4
meas tran g2_end find g2 at=4
meas tran b1_end find b1 at=4
meas tran b2_end find b2 at=4
meas tran g1_3s find g1 at=3
meas tran g2_3s find g2 at=3
meas tran b1_3s find b1 at=3
meas tran b2_3s find b2 at=3
meas tran d1_end find d1 at=4
meas tran d2_end find d2 at=4
let gate1_mv = g1_end*1e3
let gate2_mv = g2_end*1e3
let well1_mv = b1_end*1e3
let well2_mv = b2_end*1e3
let xd_offset_mv = d1_end*1e3
let xdd_offset_mv = d2_end*1e3
let drift_last_s_mv = 1e3*max(max(abs(g1_end-g1_3s), abs(g2_end-g2_3s)), max(abs(b1_end-b1_3s), abs(b2_end-b2_3s)))
print gate1_mv gate2_mv well1_mv well2_mv xd_offset_mv xdd_offset_mv drift_last_s_mv
let mult_gate_offset_mv = max(abs(gate1_mv), abs(gate2_mv))
let mult_well_offset_mv = max(abs(well1_mv), abs(well2_mv))
print mult_gate_offset_mv mult_well_offset_mv
.endc
.end
