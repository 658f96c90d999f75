* hum: five cycles of 3 mV hum at 60 Hz after the trim search (whole detector, transistors)
* One transient: the trim search (0 to 30 ms) finds the code; then 3 mV peak at PAD,
* 60 Hz, with a one-cycle raised-cosine onset from 32 ms and five full cycles after it,
* TEST_EN low. Every rising edge of DET after the search is a detection; there must be
* none.
Vdd vdd 0 {vdd}
.include inc/chip.inc
.save v(vdd) v(detb) v(pad)
.control
let run_tstop = 133m
alterparam ahum = 3m
alterparam thum = 32m
.endc
.include inc/trim.inc
.control
resume
let score_from = 30m
let score_t0 = 0
let score_tper = 5m
let score_ntap = 0
.endc
.include inc/score.inc
.include inc/ended.inc
.control
if run_ended > 0
  echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), every other leaf from its schematic, estimated wire loads; code from this run's search"
  let detections = score_nedge
  let code = trim_code
  meas tran pad_hum max v(pad) from=48.7m to=133m
  let hum_peak_mv = pad_hum*1000
  print detections code hum_peak_mv
end
.endc
.end
