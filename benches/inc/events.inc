* Counts DET pulses against a list of taps (product measurement code, tested by
* tests/test_bench_scripts.py on synthetic DET waveforms).
* In:  the current transient plot with v(detb) and v(vdd); vectors ev_from and ev_to (s,
*      the stretch of the run that is scored) and ev_peaks (s, the taps' peaks, at least
*      one, each window from 2 ms before to 3 ms after its peak, so taps 5 ms apart never
*      share a window).
* Out: ev_min, ev_max   the fewest and most rising edges of DET in one tap's window;
*      ev_outside       rising edges in the stretch that are in no tap's window;
*      ev_high          the longest time DET stays high after a rise in the stretch (s),
*                       counted to the end of the stretch when it has not fallen by then;
*                       0 when DET never rises.
* Edges cross half the supply; at most 200 rises are kept.
.control
let ev_level = v(detb)/v(vdd)
let ev_n = length(ev_level)
let ev_rise = vector(200)*0
let ev_fall = vector(200)*0
let ev_nrise = 0
let ev_nfall = 0
let ev_i = 1
while ev_i < ev_n
  if time[ev_i] > ev_from and time[ev_i] <= ev_to
    if ev_level[ev_i] > 0.5 and ev_level[ev_i-1] <= 0.5 and ev_nrise < 200
      let ev_rise[ev_nrise] = time[ev_i]
      let ev_nrise = ev_nrise + 1
    end
    if ev_level[ev_i] <= 0.5 and ev_level[ev_i-1] > 0.5 and ev_nfall < ev_nrise
      let ev_fall[ev_nfall] = time[ev_i]
      let ev_nfall = ev_nfall + 1
    end
  end
  let ev_i = ev_i + 1
end

* longest high time
let ev_high = 0
let ev_j = 0
while ev_j < ev_nrise
  let ev_end = ev_to
  if ev_j < ev_nfall
    let ev_end = ev_fall[ev_j]
  end
  if ev_end - ev_rise[ev_j] > ev_high
    let ev_high = ev_end - ev_rise[ev_j]
  end
  let ev_j = ev_j + 1
end

* rises in each tap's window (a single peak is a scalar, which ngspice can't index)
let ev_np = length(ev_peaks)
let ev_min = 1e9
let ev_max = 0
let ev_inside = 0
let ev_k = 0
while ev_k < ev_np
  let ev_count = 0
  let ev_pk = ev_peaks
  if ev_np > 1
    let ev_pk = ev_peaks[ev_k]
  end
  let ev_j = 0
  while ev_j < ev_nrise
    if ev_rise[ev_j] >= ev_pk - 2m and ev_rise[ev_j] < ev_pk + 3m
      let ev_count = ev_count + 1
    end
    let ev_j = ev_j + 1
  end
  if ev_count < ev_min
    let ev_min = ev_count
  end
  if ev_count > ev_max
    let ev_max = ev_count
  end
  let ev_inside = ev_inside + ev_count
  let ev_pkms = ev_pk*1000
  echo "events: tap at $&ev_pkms ms, $&ev_count rises"
  let ev_k = ev_k + 1
end
let ev_outside = ev_nrise - ev_inside
.endc
