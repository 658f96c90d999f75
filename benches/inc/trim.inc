* Trim search, performed by the bench as the trim logic will perform it (release 1).
* With TEST_EN high, for each bit from C4 down to C0: set it, play the 70 mV test tap on
* TAPIN (0.7 mV at the amplifier input through Ct = Cin/100), and keep the bit if DET is
* high at any time from 1 ms after the code change to 4 ms after the tap's peak. The first
* millisecond is blanked: it covers the comparator's delay after a threshold step, so a
* DET left high by the previous code is not taken as a detection. DET is judged as a
* level, not an edge: DET already high means the threshold is below the resting Ipsi,
* and the bit must stay set so that the threshold rises. Each trial starts from the
* operating point at its own code, which stands for the 4 ms of settling before STROBE.
* Leaves the code found in the vector trim_code, the code bits set to it, TEST_EN low
* and the test tap off. Needs v(detb) and v(vdd) saved.
.control
setplot const
alterparam ten = 1
alterparam atap = 0
alterparam ahum = 0
alterparam atapin = 70m
alterparam ttapin = 3m
let trim_code = 0
let trim_bit = 4
while trim_bit >= 0
  let trim_try = trim_code + 2^trim_bit
  let trim_b4 = floor(trim_try/16)
  let trim_b3 = floor((trim_try - 16*trim_b4)/8)
  let trim_b2 = floor((trim_try - 16*trim_b4 - 8*trim_b3)/4)
  let trim_b1 = floor((trim_try - 16*trim_b4 - 8*trim_b3 - 4*trim_b2)/2)
  let trim_b0 = trim_try - 16*trim_b4 - 8*trim_b3 - 4*trim_b2 - 2*trim_b1
  alterparam c4v = $&trim_b4
  alterparam c3v = $&trim_b3
  alterparam c2v = $&trim_b2
  alterparam c1v = $&trim_b1
  alterparam c0v = $&trim_b0
  reset
  tran 10u 7m 0 10u
  let trim_level = v(detb)/v(vdd)
  meas tran trim_det max trim_level from=1m to=7m
  if trim_det > 0.5
    let trim_code = trim_try
  end
  echo "trim trial $&trim_try kept $&trim_code"
  let trim_bit = trim_bit - 1
end
let trim_b4 = floor(trim_code/16)
let trim_b3 = floor((trim_code - 16*trim_b4)/8)
let trim_b2 = floor((trim_code - 16*trim_b4 - 8*trim_b3)/4)
let trim_b1 = floor((trim_code - 16*trim_b4 - 8*trim_b3 - 4*trim_b2)/2)
let trim_b0 = trim_code - 16*trim_b4 - 8*trim_b3 - 4*trim_b2 - 2*trim_b1
alterparam c4v = $&trim_b4
alterparam c3v = $&trim_b3
alterparam c2v = $&trim_b2
alterparam c1v = $&trim_b1
alterparam c0v = $&trim_b0
alterparam ten = 0
alterparam atapin = 0
.endc
