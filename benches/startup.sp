* startup: power-up from zero (whole detector, transistors)
* The supply ramps from 0 to VDD in 100 us with every node at 0 V (uic); the code is the
* nominal 8 (no trim). A 2 mV tap at PAD peaks 100 ms later. The tap must be detected
* (tap_detected = 1), and any other DET edge after the first 1 ms of the ramp is spurious.
Vdd vdd 0 pwl(0 0 100u {vdd})
.include inc/chip.inc
.save v(vdd) v(detb) v(pad)
.control
alterparam compliance = 1
alterparam atap = 2m
alterparam ntap = 1
alterparam t0 = 100m
reset
tran 10u 105m 0 10u uic
let score_from = 1m
let score_t0 = 100m
let score_tper = 10m
let score_ntap = 1
.endc
.include inc/score.inc
.control
echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), every other leaf from its schematic, estimated wire loads; code 13 (nominal), untrimmed"
let tap_detected = score_hits
let spurious = score_extra
print tap_detected spurious
.endc
.end
