* detect: ten 1 mV taps at PAD after the trim search (whole detector, transistors)
* One transient: the trim search (inc/trim.inc, 0 to 30 ms) finds the code; then ten
* Gaussian taps of 1 mV peak at PAD, 0.5 ms FWHM, 5 ms apart from 35 ms, TEST_EN low.
* Each tap must give one DET pulse within 2 ms of its peak, and nothing else may fire
* after the search.
Vdd vdd 0 {vdd}
.include inc/chip.inc
.save v(vdd) v(detb) v(pad) v(xdut.xp) v(xdut.xn) v(xdut.xfp) v(xdut.xfn)
.save v(xdut.xneo.xdp) v(xdut.xneo.xdn) v(xdut.xneo.xddp) v(xdut.xneo.xddn) v(xdut.ipsi)
.control
let run_tstop = 85m
alterparam atap = 1m
alterparam ntap = 10
alterparam t0 = 35m
alterparam tper = 5m
.endc
.include inc/trim.inc
.control
resume
let score_from = 30m
let score_t0 = 35m
let score_tper = 5m
let score_ntap = 10
.endc
.include inc/score.inc
.include inc/ended.inc
.control
if run_ended > 0
  echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), every other leaf from its schematic, estimated wire loads; code from this run's search"
  let taps_detected = score_hits
  let extra_detections = score_extra
  let code = trim_code
  meas tran pad_peak max v(pad) from=30m to=85m
  let tap_peak_mv = pad_peak*1000
  print taps_detected extra_detections code tap_peak_mv
  if score_lat >= 0
    let latency_ms = score_lat*1000
    print latency_ms
  else
    echo "no tap was detected, so there is no latency to report"
  end
  * waveforms for the demo plot (doc/plot_detect.py), in this run's folder
  let w_x = v(xdut.xp) - v(xdut.xn)
  let w_xf = v(xdut.xfp) - v(xdut.xfn)
  let w_xd = v(xdut.xneo.xdp) - v(xdut.xneo.xdn)
  let w_xdd = v(xdut.xneo.xddp) - v(xdut.xneo.xddn)
  wrdata detect_waves.txt v(pad) w_x w_xf w_xd w_xdd v(xdut.ipsi) v(detb)
end
.endc
.end
