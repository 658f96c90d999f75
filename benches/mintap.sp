* mintap: the smallest detected tap, after the trim search and at the nominal code
* (whole detector, transistors). The code comes from this run's search (inc/trim.inc);
* inc/bisect.inc then finds the smallest detected tap at that code (min_tap_mv, PAD's
* measured peak; six bisection steps, 19 uV) and again at the nominal code 8, before trim
* (untrimmed_mv, a reported figure; four steps, 75 uV, to save CI time).
Vdd vdd 0 {vdd}
.include inc/chip.inc
.save v(vdd) v(detb) v(pad)
.include inc/trim.inc
.control
setplot const
let bisect_steps = 6
.endc
.include inc/bisect.inc
.control
setplot const
let mt_trimmed = bisect_mv
let bisect_steps = 4
alterparam c4v = 0
alterparam c3v = 1
alterparam c2v = 0
alterparam c1v = 0
alterparam c0v = 0
.endc
.include inc/bisect.inc
.control
echo "figures from the schematic netlists of every leaf, estimated wire loads; code from this run's search"
let code = trim_code
print code
if mt_trimmed > 0
  let min_tap_mv = mt_trimmed
  print min_tap_mv
else
  echo "no tap up to 6 mV was detected at the trimmed code: min_tap_mv not measured"
end
if bisect_mv > 0
  let untrimmed_mv = bisect_mv
  print untrimmed_mv
else
  echo "no tap up to 6 mV was detected at code 8: untrimmed_mv not measured"
end
.endc
.end
