lna_ac: amplifier gain and band, PAD to differential output, bpf as load
* PAD from a 1 kOhm source (AC 1); gain is taken as v(outp,outn)/v(pad).
* The chip's IREF = 100 nA feeds bias, which sets the ota current, VCM, VPR and the bpf's IB.
* TEST_EN low through a kit buffer; TAPIN at 0 through 1 kOhm.
* ig_pa: the worst side's DC gate current of the input pair: at DC the pseudo-resistor alone carries it
* off the summing node (its channel current; its own junction leakage there is below 0.1 pA).
* The band-pass's high-pass integrators give ngspice no DC operating point at ss_cold (gmin and
* source stepping fail): a 0.1 pS shunt on every node (50 fA at 0.5 V) lets it converge. At tt it
* moves f_low from 4.794 to 4.805 Hz.
.option rshunt=1e13
Vdd vdd 0 {vdd}
Iref vdd iref 100n
xbias vdd 0 iref vcm vpr ib_ota ib_lpf ib_d1 ib_d2 ib_m1 ib_m2 ib_cmp iu bias
* the other users' bias pins, stand-ins: each user holds a diode PMOS from VDD (here its supply directly)
Vud1 ib_d1 vdd 0
Vud2 ib_d2 vdd 0
Vum1 ib_m1 vdd 0
Vum2 ib_m2 vdd 0
Vucp ib_cmp vdd 0
Vuiu iu vdd 0
Vs vs 0 dc 0 ac 1
Rs vs pad 1k
Vtap tapi 0 0
Rtap tapi tapin 1k
Vte tei 0 0
xbt test_en tei vdd 0 sg13g2_buf_1
xlna vdd 0 pad tapin test_en vcm ib_ota vpr outp outn lna
xbpf vdd 0 outp outn xfp xfn ib_lpf bpf
.include ../spice/lna.spice
.control
set num_threads=1
echo "figures from the schematic of bias, ota, lna_fb and bpf (load), estimated wire and bottom-plate loads"
op
let igp_pa = @n.xlna.xfb.xmpr_p.nsg13_lv_pmos[ids]*1e12
let ign_pa = @n.xlna.xfb.xmpr_n.nsg13_lv_pmos[ids]*1e12
let vsum_dc = v(xlna.sump)
let vout_cm = (v(outp)+v(outn))/2
let vcm_dc = v(vcm)
let vpr_dc = v(vpr)
let idd_ua = -i(vdd)*1e6
print igp_pa ign_pa vsum_dc vout_cm vcm_dc vpr_dc idd_ua
let ig_pa = max(abs(igp_pa), abs(ign_pa))
print ig_pa
ac dec 20 0.1 1meg
let gdb = db(v(outp)-v(outn)) - db(v(pad))
meas ac gain_1k_db find gdb at=1k
let g3 = gain_1k_db - 3
meas ac f_low_hz when gdb=g3 rise=1
meas ac f_high_hz when gdb=g3 fall=1
.endc
.end
