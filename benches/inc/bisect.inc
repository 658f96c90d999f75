* Smallest detected tap at the present code (product measurement code, tested by
* tests/test_bench_scripts.py on a synthetic DET).
* One tap at PAD peaking at 3 ms, TEST_EN as set; the tap is detected when DET is high at
* any time from 1 ms to 6 ms. The first try is 1.5 mV, doubled up to 6 mV until one is
* detected; then bisect_steps bisection steps (at most 6, set by the deck in a vector made
* before any analysis) between the largest tap missed (0.3 mV at first) and the smallest
* detected. Out: bisect_mv, PAD's measured peak in the smallest detected run, in mV; -1 if
* no tap up to 6 mV was detected. Needs v(detb), v(vdd), v(pad) saved.
.control
setplot const
let bisect_mv = -1
let bs_lo = 0.3m
let bs_hi = 1.5m
let bs_try = 0
let bs_found = 0
let bs_steps = 0
let bs_tries = 0
alterparam ntap = 1
alterparam t0 = 3m
while bs_steps < bisect_steps and bs_tries < 9
  if bs_found = 0
    let bs_try = bs_hi
  else
    let bs_try = (bs_lo + bs_hi)/2
  end
  alterparam atap = $&bs_try
  reset
  tran 10u 6m 0 10u
  let bs_level = v(detb)/v(vdd)
  meas tran bs_det max bs_level from=1m to=6m
  meas tran bs_pad max v(pad) from=1m to=6m
  echo "bisection: tap $&bs_try V, DET level $&bs_det"
  if bs_det > 0.5
    let bs_hi = bs_try
    let bisect_mv = bs_pad*1000
  else
    let bs_lo = bs_try
  end
  if bs_found = 1
    let bs_steps = bs_steps + 1
  end
  if bs_det > 0.5
    let bs_found = 1
  end
  if bs_found = 0
    let bs_hi = 2*bs_try
    if bs_hi > 7m
      let bs_tries = 9
    end
  end
  let bs_tries = bs_tries + 1
end
alterparam atap = 0
.endc
