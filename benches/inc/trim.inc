* Trim search in one transient, as the trim logic performs it (product measurement code,
* tested by tests/test_bench_scripts.py on a synthetic DET). TEST_EN is high from the
* start with CODE 0, and DET is blanked for 5 ms. Then for each bit from C4 down to C0:
* set it (its buffer inputs move 30 us after the stop), ignore DET for 1 ms, play the
* 70 mV test tap on TAPIN 3.5 ms after the bit was set (STROBE + 1.5 ms), and keep the
* bit if DET is high at any time from 1 ms to 5 ms after the bit was set. DET is judged
* as a level: DET already high means the threshold is below the resting Ipsi, so the bit
* stays set and the threshold rises. 30 ms in all.
* In:  run_tstop, the end of the whole transient (s); the deck's own stimuli at PAD must
*      start after 30 ms. Starts the transient; needs v(detb) and v(vdd) saved.
* Out: the transient stopped just after 30 ms, the code found and TEST_EN low on their way
*      to the buffers (inc/setcode.cmd), no stop left, and trim_code.
.control
alterparam ten = 1
alterparam c4v = 0
alterparam c3v = 0
alterparam c2v = 0
alterparam c1v = 0
alterparam c0v = 0
alterparam atapin = 70m
alterparam ntapin = 5
alterparam ttapin = 8.5m
alterparam tpin = 5m
reset
let trim_code = 0
let trim_bit = 4
let trim_tset = 5m
stop when time > 5m
tran 10u $&run_tstop 0 10u
while trim_bit >= 0
  let trim_try = trim_code + 2^trim_bit
  let set_code = trim_try
  let set_ten = 1
  source $ROOT/benches/inc/setcode.cmd
  let trim_from = trim_tset + 1.03m
  let trim_tdec = trim_tset + 5m
  delete all
  stop when time > $&trim_tdec
  resume
  meas tran trim_det max v(detb) from=$&trim_from to=$&trim_tdec
  meas tran trim_vdd min v(vdd) from=$&trim_from to=$&trim_tdec
  if trim_det > 0.5*trim_vdd
    let trim_code = trim_try
  end
  echo "trim trial $&trim_try kept $&trim_code"
  let trim_tset = trim_tdec
  let trim_bit = trim_bit - 1
end
let set_code = trim_code
let set_ten = 0
source $ROOT/benches/inc/setcode.cmd
delete all
.endc
