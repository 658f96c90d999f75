ipsi_dc: the subtractor's current at the comparator's trip level, ITH diode headroom at code 0
* bpf and neo_core at rest (x at VCM) drive IPSI, which idac (code 0) and comp load as in the chip.
* A bench test current into IPSI ramps from -10 to +12 nA at 1 nA/ms until X falls; the 0 V source
* Vsub reads the subtractor's own current there. The ramp starts below zero so that DET is low at
* rest in a mismatch sample whose resting Ipsi passes the code-0 threshold. The ramp is slow against
* IPSI's settling; a DC sweep is not used because at ss_cold most of its points fall back to a
* transient operating point. Bias currents are bench sinks at nominal.
Vdd vdd 0 {vdd}
Vcm0 vcm0 0 {vdd/2}
Rcm vcm0 vcm 100k
Rsp vcm xp 5k
Rsn vcm xn 5k
Ilpf ibl 0 10n
Id1 ibd1 0 25n
Id2 ibd2 0 25n
Im1 ibm1 0 50n
Im2 ibm2 0 50n
Iu iu 0 10n
Icb cib 0 10n
xbpf vdd 0 xp xn xfp xfn ibl bpf
xneo vdd 0 xfp xfn vcm ibd1 ibd2 ibm1 ibm2 ipsis neo_core
Vsub ipsis ipsi 0
x1 vdd 0 iu 0 0 0 0 0 hys ith idac
xc vdd 0 ipsi ith cib det hys comp
xbd detb det vdd 0 sg13g2_buf_1
Itest vdd ipsi pwl(0 -10n 3m -10n 25m 12n)
Bt tk 0 V = temper
Rt tk 0 1meg
.include ../spice/neo_core.spice
.save v(ipsi) v(xc.x) v(ith) v(det) v(tk) v(vdd) i(vsub)
.control
set num_threads=1
* the start: Newton, gmin and source stepping fail on this loop (the subtractor into the
* comparator at IPSI) and ngspice's own 10 us start failed in a planted-fault copy, so 3 ms of
* 1 us steps settle it
optran 0 0 0 1u 3m 0
echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), bpf, idac and comp from their schematics, estimated wire loads"

* ---- 3 ms at rest, then the test current ramps up: X falls at the rising threshold
tran 5u 25m
let vh = 0.5*v(vdd)[0]
let isub = i(vsub)*1e9
meas tran t_trip when v(xc.x)=vh fall=1
meas tran ipsi_trip find v(ipsi) at=t_trip
meas tran isub_trip find isub at=t_trip
meas tran ith_rest find v(ith) at=2.9m
meas tran ith_min min v(ith) from=2.9m to=25m
let ut = 8.617333e-5*(v(tk)[0] + 273.15)
let ith_test_na = (t_trip - 3m)*1e3 - 10
let trip_below_vdd = v(vdd)[0] - ipsi_trip
let sub_trip_na = abs(isub_trip)
let ith_vds_ut = ith_rest/ut
let ith_det_high_ut = ith_min/ut
echo "ipsi_trip_below_vdd_v = $&trip_below_vdd"
echo "test_current_at_trip_na = $&ith_test_na"
echo "sub_current_at_trip_signed_na = $&isub_trip"
echo "ith_det_high_ut = $&ith_det_high_ut"
echo "sub_trip_na = $&sub_trip_na"
echo "ith_vds_ut = $&ith_vds_ut"
.endc
.end
