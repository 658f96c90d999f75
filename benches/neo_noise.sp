* neo_noise: noise at x' and x'' (.noise, 1 Hz to 50 kHz), the whole chain on transistors
* The detector (bias, amplifier, bpf, both differentiators loaded by the real multipliers,
* subtractor, comparator) with PAD driven from 0 Ohm, TEST_EN low, code 8. Noise at x''
* times hum is what would fire DET in silicon (design review DR2); budget 1.2 mV rms at
* typical. ngspice's devices are silent in transient, so this .noise is the estimate.
* Figures: xd_noise_mv (x'), xdd_noise_mv (x''), both integrated from 1 Hz to 50 kHz.
* The band-pass's high-pass integrators give ngspice no DC operating point at ss_cold (gmin and
* source stepping fail): a 0.1 pS shunt on every node (50 fA at 0.5 V) lets it converge. At tt it
* moves f_low from 4.794 to 4.805 Hz.
.option rshunt=1e13
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Vpad pad 0 dc 0 ac 1
Vte ten 0 0
Vtap tapin 0 0
Vc4 c4 0 0
Vc3 c3 0 {vdd}
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
xdut vdd 0 pad tapin ten iref c4 c3 c2 c1 c0 det sortapsense
xbd detb det vdd 0 sg13g2_buf_1
.include ../spice/sortapsense.spice
.control
echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), every other leaf from its schematic, estimated wire loads; .noise on the whole chain"
noise v(xdut.xneo.xdp,xdut.xneo.xdn) vpad dec 40 1 50k
let xd_noise_mv = onoise_total*1e3
print xd_noise_mv
noise v(xdut.xneo.xddp,xdut.xneo.xddn) vpad dec 40 1 50k
let xdd_noise_mv = onoise_total*1e3
print xdd_noise_mv
.endc
.end
