* Smallest detected tap at the present code, inside a running transient (product
* measurement code, tested by tests/test_bench_scripts.py on a synthetic DET).
* Bisection between bisect_lo and bisect_hi (V at PAD) in bisect_steps taps: tap k peaks
* at bisect_t + k*5 ms (the deck's tap train at PAD must have its taps there, with their
* peak read from vatap), and is detected when DET is high at any time from 1.5 ms before
* to 2.5 ms after its peak. The deck calls this while the transient is stopped at least
* 2.5 ms before bisect_t; it returns stopped 2.5 ms after the last tap, tap peak 0.
* Out: bisect_mv, PAD's measured peak in the smallest detected tap, in mV; -1 if none of
* the taps was detected (the smallest tap is then above the last one tried).
* Needs v(detb), v(vdd), v(pad) saved.
.control
let bisect_mv = -1
let bs_lo = bisect_lo
let bs_hi = bisect_hi
let bs_k = 0
while bs_k < bisect_steps
  let bs_try = (bs_lo + bs_hi)/2
  alter vatap dc = $&bs_try
  let bs_peak = bisect_t + 5m*bs_k
  let bs_from = bs_peak - 1.5m
  let bs_to = bs_peak + 2.5m
  delete all
  stop when time > $&bs_to
  resume
  meas tran bs_det max v(detb) from=$&bs_from to=$&bs_to
  meas tran bs_vdd min v(vdd) from=$&bs_from to=$&bs_to
  meas tran bs_pad max v(pad) from=$&bs_from to=$&bs_to
  echo "bisection: tap $&bs_try V, DET $&bs_det V"
  if bs_det > 0.5*bs_vdd
    let bs_hi = bs_try
    let bisect_mv = bs_pad*1000
  else
    let bs_lo = bs_try
  end
  let bs_k = bs_k + 1
end
alter vatap dc = 0
delete all
.endc
