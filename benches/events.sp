* events: one DET pulse per tap for large taps, after a large tap, and on hum (whole detector, transistors)
* One transient after the trim search (0 to 30 ms), every tap a 0.5 ms FWHM Gaussian at PAD:
*   32.5, 37.5, 42.5 ms   taps of 1, 5 and 20 mV
*   45 to 52.5 ms         3 mV hum at 60 Hz fades in
*   52.5 ms               a 1 mV tap 10 ms after the 20 mV tap, on the hum
*   50.5 to 64.5 ms       recovery: nothing but that tap may fire
*   64.5 to 70 ms         the hum grows to 5 mV
*   72.5 to 107.5 ms      eight 1 mV taps 5 ms apart on 5 mV at 60 Hz (phases 0.35, 0.65,
*                         0.95, 0.25, 0.55, 0.85, 0.15, 0.45 of the hum's cycle)
*   110.5 to 127.2 ms     60 Hz fades out while 5 mV at 50 Hz fades in
*   127.5 to 166.9 ms     eight 1 mV taps 5.625 ms apart on 5 mV at 50 Hz (phases 0.375,
*                         0.656, 0.938, 0.219, 0.5, 0.781, 0.063, 0.344)
* Each tap must give exactly one rise of DET from 2 ms before to 3 ms after its peak, DET
* may stay high at most 2 ms, and nothing may fire outside the taps' windows.
Vdd vdd 0 {vdd}
.include inc/chip.inc
.save v(vdd) v(detb) v(pad)

* hum envelopes and the taps, on top of the pad model's own (unused) tap train and hum
* (a B source's pwl() extends its last segment: each envelope ends with a point at 1 s, or the 50 Hz
* hum kept growing to 15 mV under the last taps and the 60 Hz hum turned negative)
Be60 e60 0 V = pwl(time, 0, 0, 45m, 0, 52.5m, 3m, 64.5m, 3m, 70m, 5m, 110.5m, 5m, 127.17m, 0, 1, 0)
Re60 e60 0 1meg
Be50 e50 0 V = pwl(time, 0, 0, 110.5m, 0, 127.17m, 5m, 1, 5m)
Re50 e50 0 1meg
Bev humx 0 V = v(e60)*sin(2*pi*60*time) + v(e50)*sin(2*pi*50*time)
+ + 1m*exp(-(time-32.5m)^2/(2*sig^2)) + 5m*exp(-(time-37.5m)^2/(2*sig^2))
+ + 20m*exp(-(time-42.5m)^2/(2*sig^2)) + 1m*exp(-(time-52.5m)^2/(2*sig^2))
+ + 1m*exp(-(time-72.5m)^2/(2*sig^2)) + 1m*exp(-(time-77.5m)^2/(2*sig^2))
+ + 1m*exp(-(time-82.5m)^2/(2*sig^2)) + 1m*exp(-(time-87.5m)^2/(2*sig^2))
+ + 1m*exp(-(time-92.5m)^2/(2*sig^2)) + 1m*exp(-(time-97.5m)^2/(2*sig^2))
+ + 1m*exp(-(time-102.5m)^2/(2*sig^2)) + 1m*exp(-(time-107.5m)^2/(2*sig^2))
+ + 1m*exp(-(time-127.5m)^2/(2*sig^2)) + 1m*exp(-(time-133.125m)^2/(2*sig^2))
+ + 1m*exp(-(time-138.75m)^2/(2*sig^2)) + 1m*exp(-(time-144.375m)^2/(2*sig^2))
+ + 1m*exp(-(time-150m)^2/(2*sig^2)) + 1m*exp(-(time-155.625m)^2/(2*sig^2))
+ + 1m*exp(-(time-161.25m)^2/(2*sig^2)) + 1m*exp(-(time-166.875m)^2/(2*sig^2))

.control
let run_tstop = 170m
alterparam ntap = 0
.endc
.include inc/trim.inc
.control
resume

* RECOVERY
let ev_from = 50.5m
let ev_to = 64.5m
let ev_peaks = 52.5m
.endc
.include inc/events.inc
.control
let recovery_tap_pulses = ev_max
let recovery_hum_pulses = ev_outside

* EVERY TAP
let ev_from = 30.5m
let ev_to = 170m
compose ev_peaks values 32.5m 37.5m 42.5m 52.5m 72.5m 77.5m 82.5m 87.5m 92.5m 97.5m 102.5m 107.5m 127.5m 133.125m 138.75m 144.375m 150m 155.625m 161.25m 166.875m
.endc
.include inc/events.inc
.include inc/ended.inc
.control
if run_ended > 0
  echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), every other leaf from its schematic, estimated wire loads; code from this run's search"
  let code = trim_code
  let pulses_min = ev_min
  let pulses_max = ev_max
  let extra_pulses = ev_outside
  let det_high_ms = ev_high*1000
  meas tran pad_20mv max v(pad) from=40m to=45m
  let big_tap_mv = pad_20mv*1000
  print code pulses_min pulses_max extra_pulses det_high_ms recovery_tap_pulses recovery_hum_pulses big_tap_mv
end
.endc
.end
