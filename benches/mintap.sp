* mintap: the smallest detected tap after the trim search and at the nominal code, then
* three 1 mV taps and two hum cycles (whole detector, transistors, one transient).
*   0 to 30 ms    trim search (inc/trim.inc)
*   30 to 50 ms   bisection at the code found, 0.45 to 1.05 mV in four taps (37.5 uV):
*                 min_tap_mv, PAD's measured peak
*   50 to 70 ms   bisection at the nominal code 13, before trim, 0.3 to 1.9 mV in four
*                 taps (100 uV): untrimmed_mv, a reported figure
*   70 to 85 ms   the code found again; three 1 mV taps 5 ms apart
*   85 to 135 ms  3 mV hum at 60 Hz: a one-cycle onset and two full cycles
* A mismatch sample prints every figure of its own from this one run.
Vdd vdd 0 {vdd}
.include inc/chip.inc
.save v(vdd) v(detb) v(pad)
.control
let run_tstop = 135m
alterparam ntap = 11
alterparam t0 = 32.5m
alterparam tper = 5m
alterparam ahum = 3m
alterparam thum = 85m
.endc
.include inc/trim.inc
.control
let bisect_lo = 0.45m
let bisect_hi = 1.05m
let bisect_steps = 4
let bisect_t = 32.5m
.endc
.include inc/bisect.inc
.control
let mt_trimmed = bisect_mv
let set_code = 13
let set_ten = 0
source $ROOT/benches/inc/setcode.cmd
let bisect_lo = 0.3m
let bisect_hi = 1.9m
let bisect_t = 52.5m
.endc
.include inc/bisect.inc
.control
let set_code = trim_code
source $ROOT/benches/inc/setcode.cmd
alter vatap dc = 1m
resume
let score_from = 85m
let score_t0 = 0
let score_tper = 5m
let score_ntap = 0
.endc
.include inc/score.inc
.control
let hum_detections = score_nedge
let score_from = 71m
let score_t0 = 72.5m
let score_ntap = 3
.endc
.include inc/score.inc
.include inc/ended.inc
.control
if run_ended > 0
  echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), every other leaf from its schematic, estimated wire loads; code from this run's search"
  let code = trim_code
  print code
  if mt_trimmed > 0
    let min_tap_mv = mt_trimmed
    print min_tap_mv
  else
    echo "no tap up to 1.05 mV was detected at the trimmed code: min_tap_mv not measured"
  end
  if bisect_mv > 0
    let untrimmed_mv = bisect_mv
    print untrimmed_mv
  else
    echo "no tap up to 1.9 mV was detected at code 13: untrimmed_mv not measured"
  end
  let three_taps_detected = score_hits
  let three_taps_extra = score_extra - hum_detections
  meas tran pad_tap max v(pad) from=71m to=85m
  meas tran pad_hum max v(pad) from=101.7m to=135m
  let tap_peak_mv = pad_tap*1000
  let hum_peak_mv = pad_hum*1000
  print three_taps_detected three_taps_extra hum_detections tap_peak_mv hum_peak_mv
end
.endc
.end
