* tian.inc: loop gain and phase margin from a Tian probe (two AC runs), product measurement code.
*
* The bench breaks the loop at a port pair with a probe: a 0 V source Vt from the driving side x
* to the driven side y (v(x) - v(y) = its AC value) and a current source It into x. It runs AC
* twice, voltage injection (Vt ac 1, It ac 0) then current injection (Vt ac 0, It ac 1), and leaves
* in the current plot, on the second run's frequency scale:
*   tian_vv   v(x) in the voltage-injection run        tian_iv   i(Vt) in the voltage-injection run
*   tian_vi   v(x) in the current-injection run        tian_ii   i(Vt) in the current-injection run
* (i(Vt) is ngspice's source current, x to y through Vt). For a differential probe the bench feeds
* +/-1 on the two sides and gives half the differences: tian_vv = (v(xp)-v(xn))/2, and so on.
*
* Tian's result (Tian et al., IEEE TCAS-II 48(3), 2001), with D = 2(iv vi - vv ii) + vv + ii:
*   T = -1/(1 - 1/D)
* T is the loop gain with the sign of a negative-feedback loop: positive at low frequency.
* Out: tian_t (complex), tian_db, tian_deg (continuous phase), tian_fc (unity-gain frequency, Hz),
* tian_pm (degrees, 180 + phase at tian_fc). It refuses (echoes an Error line and leaves tian_pm
* undefined) when the inputs differ in length, when |T| at the lowest frequency is not above 1,
* or when the low-frequency phase says positive feedback (a swapped sign or a wrong pairing).
.control
let tian_n = length(tian_vv)
if length(tian_iv) <> tian_n or length(tian_vi) <> tian_n or length(tian_ii) <> tian_n or length(frequency) <> tian_n
  echo "Error: tian: the four probe vectors and the frequency scale differ in length"
else
  let tian_d = 2*(tian_iv*tian_vi - tian_vv*tian_ii) + tian_vv + tian_ii
  let tian_t = -1/(1 - 1/tian_d)
  let tian_db = db(tian_t)
  let tian_deg = 180/pi*cph(tian_t)
  let tian_lf_db = tian_db[0]
  let tian_lf_deg = tian_deg[0]
  if tian_lf_db <= 0
    echo "Error: tian: loop gain at the lowest frequency is not above 1"
  else
    if abs(tian_lf_deg) >= 90
      echo "Error: tian: low-frequency phase of the loop gain says positive feedback"
    else
      meas ac tian_fc when tian_db=0 fall=1
      meas ac tian_ph_fc find tian_deg at=tian_fc
      let tian_pm = 180 + tian_ph_fc
    end
  end
end
.endc
