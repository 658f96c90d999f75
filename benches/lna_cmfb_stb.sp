lna_cmfb_stb: amplifier CMFB loop, Tian probe at the ota's CMO/CMI port pair
* The bench builds the amplifier as spice/lna.spice does (ota + lna_fb, SUMP/INP and SUMN/INN
* joined, lna_fb's INN side at VSS) but breaks the CMO-CMI wire with a Tian probe: a 0 V source
* from CMO (x side, the CMFB's output, which drives) to CMI (y side), and a current source into CMO,
* one run each. Real loads: the bpf on the outputs, PAD from 1 kOhm, the TEST_EN buffer, and the
* bias block. benches/inc/tian.inc does the arithmetic.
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
Vs vs 0 0
Rs vs pad 1k
Vtap tapi 0 0
Rtap tapi tapin 1k
Vte tei 0 0
xbt test_en tei vdd 0 sg13g2_buf_1
xfb vdd 0 pad 0 sump sumn outp outn tapin test_en vpr lna_fb
xota vdd 0 sump sumn outp outn vcm ib_ota cmo cmi ota
xbpf vdd 0 outp outn xfp xfn ib_lpf bpf
* common-mode Tian probe: x = cmo (ota CMFB output), y = cmi
Vtc cmo cmi dc 0 ac 1
Itc 0 cmo dc 0 ac 0
.control
set num_threads=1
echo "figures from the schematic of bias, ota, lna_fb and bpf (load), estimated wire and bottom-plate loads"
* run 1: voltage injection
ac dec 20 0.1 100meg
let tcm_v = v(cmo)
let tcm_i = i(vtc)
* run 2: current injection
alter @vtc[acmag]=0
alter @itc[acmag]=1
ac dec 20 0.1 100meg
let tian_vv = ac1.tcm_v
let tian_iv = ac1.tcm_i
let tian_vi = v(cmo)
let tian_ii = i(vtc)
.endc
.include inc/tian.inc
.control
let pm_deg = tian_pm
let fc_loop_hz = tian_fc
print fc_loop_hz
print pm_deg
.endc
.end
