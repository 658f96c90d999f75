ota_stb: OTA differential loop in the amplifier, Tian probe at the SUMP/INP and SUMN/INN port pair
* The bench builds the amplifier as spice/lna.spice does (ota + lna_fb, CMO joined to CMI, lna_fb's
* INN side at VSS) but breaks the two wires between lna_fb's summing nodes (x side, which drives)
* and the ota's inputs (y side) with a differential Tian probe: 0 V sources +/-1 (AC) and current
* sources +/-1 into the x side, one run each. Real loads: the bpf on the outputs, PAD from 1 kOhm,
* the TEST_EN buffer, and the bias block for every bias. benches/inc/tian.inc does the arithmetic.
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
xota vdd 0 inp inn outp outn vcm ib_ota cm cm ota
xbpf vdd 0 outp outn xfp xfn ib_lpf bpf
* differential Tian probe: x = sump/sumn (lna_fb side), y = inp/inn (ota side)
Vtp sump inp dc 0 ac 1
Vtn sumn inn dc 0 ac 1 180
Itp 0 sump dc 0 ac 0
Itn 0 sumn dc 0 ac 0 180
.control
set num_threads=1
echo "figures from the schematic of bias, ota, lna_fb and bpf (load), estimated wire and bottom-plate loads"
* run 1: voltage injection
ac dec 20 0.1 100meg
let tdm_v = (v(sump)-v(sumn))/2
let tdm_i = (i(vtp)-i(vtn))/2
* run 2: current injection
alter @vtp[acmag]=0
alter @vtn[acmag]=0
alter @itp[acmag]=1
alter @itn[acmag]=1
ac dec 20 0.1 100meg
let tian_vv = ac1.tdm_v
let tian_iv = ac1.tdm_i
let tian_vi = (v(sump)-v(sumn))/2
let tian_ii = (i(vtp)-i(vtn))/2
.endc
.include inc/tian.inc
.control
let pm_deg = tian_pm
let fc_loop_hz = tian_fc
print fc_loop_hz
print pm_deg
.endc
.end
