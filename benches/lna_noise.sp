lna_noise: amplifier input-referred noise, 1 Hz to 7 kHz
* PAD from 0 Ohm (vn_uvrms), then from the pad model, 100 pF and 2.2 MOhm (vn_pad_uvrms).
* The chip's IREF = 100 nA feeds bias, which sets the ota current, VCM, VPR and the bpf's IB.
* TEST_EN low through a kit buffer; TAPIN at 0 through 1 kOhm.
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
Rs vs pv 1m
Cs pv pad 100p
Rsh pv pad 1m
Rpad pad 0 2.2meg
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
* PAD from 0 Ohm: Rsh (1 mOhm) shorts the pad capacitor
noise v(outp,outn) vs dec 20 1 7k 0
setplot noise2
* inoise_total is already the rms value (V), ngspice's default (no sqrnoise)
let vn_uvrms = inoise_total*1e6
print vn_uvrms
* PAD from the pad model: Vs behind 100 pF, 2.2 MOhm from PAD to VSS
alter rsh 1e15
noise v(outp,outn) vs dec 20 1 7k 0
setplot noise4
let vn_pad_uvrms = inoise_total*1e6
print vn_pad_uvrms
.endc
.end
