* detect: ten 1 mV taps at PAD after the trim search (whole detector, transistors)
* The trim search finds the code (inc/trim.inc); then ten Gaussian taps of 1 mV peak,
* 0.5 ms FWHM, 10 ms apart, at PAD through the pad model, TEST_EN low. Each tap must
* give one DET pulse within 2 ms of its peak, and nothing else may fire.
Vdd vdd 0 {vdd}
.include inc/chip.inc
.save v(vdd) v(detb) v(pad) v(xdut.xp) v(xdut.xn) v(xdut.xfp) v(xdut.xfn)
.save v(xdut.xneo.xdp) v(xdut.xneo.xdn) v(xdut.xneo.xddp) v(xdut.xneo.xddn) v(xdut.ipsi)
.include inc/trim.inc
.control
alterparam atap = 1m
alterparam ntap = 10
alterparam t0 = 10m
alterparam tper = 10m
reset
tran 10u 105m 0 10u
let score_from = 0
let score_t0 = 10m
let score_tper = 10m
let score_ntap = 10
.endc
.include inc/score.inc
.control
echo "figures from the schematic netlists of every leaf, estimated wire loads; code from this run's search"
let taps_detected = score_hits
let extra_detections = score_extra
let code = trim_code
meas tran pad_peak max v(pad) from=5m to=105m
let tap_peak_mv = pad_peak*1000
print taps_detected extra_detections code tap_peak_mv
if score_lat >= 0
  let latency_ms = score_lat*1000
  print latency_ms
else
  echo "no tap was detected, so there is no latency to report"
end
* waveforms for the demo plot (docs/plot_detect.py), in this run's folder
let w_x = v(xdut.xp) - v(xdut.xn)
let w_xf = v(xdut.xfp) - v(xdut.xfn)
let w_xd = v(xdut.xneo.xdp) - v(xdut.xneo.xdn)
let w_xdd = v(xdut.xneo.xddp) - v(xdut.xneo.xddn)
wrdata detect_waves.txt v(pad) w_x w_xf w_xd w_xdd v(xdut.ipsi) v(detb)
.endc
.end
