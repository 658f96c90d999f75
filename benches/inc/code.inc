* Code bits and TEST_EN into the kit buffers' inputs (tested with inc/trim.inc by
* tests/test_bench_scripts.py). Parameters c4v..c0v and ten (0 or 1) set them for the
* whole run; inside a run, inc/setcode.inc moves them at a stop. Each input then ramps
* from its old value (vj*) to its new one (vk*) over 1 us, starting 30 us after the stop
* (vtch), and the node gch holds the step guard at 100 ns from 25 us before the ramp to
* 3 us after it: an input stepped at a stop was first solved in one 10 us step, in which
* Newton had to switch the buffer and the idac at once, and it stopped there.
Vk4 k4 0 {c4v}
Vk3 k3 0 {c3v}
Vk2 k2 0 {c2v}
Vk1 k1 0 {c1v}
Vk0 k0 0 {c0v}
Vkte kte 0 {ten}
Vj4 j4 0 {c4v}
Vj3 j3 0 {c3v}
Vj2 j2 0 {c2v}
Vj1 j1 0 {c1v}
Vj0 j0 0 {c0v}
Vjte jte 0 {ten}
Vtch tch 0 -1
Bramp ramp 0 V = min(1, max(0, (time - v(tch))/1u))
Bgch gch 0 V = time > v(tch) - 25u && time < v(tch) + 4u ? 0.6 : 0
Bc4 c4i 0 V = v(vdd)*(v(j4) + (v(k4) - v(j4))*v(ramp))
Bc3 c3i 0 V = v(vdd)*(v(j3) + (v(k3) - v(j3))*v(ramp))
Bc2 c2i 0 V = v(vdd)*(v(j2) + (v(k2) - v(j2))*v(ramp))
Bc1 c1i 0 V = v(vdd)*(v(j1) + (v(k1) - v(j1))*v(ramp))
Bc0 c0i 0 V = v(vdd)*(v(j0) + (v(k0) - v(j0))*v(ramp))
Bte tei 0 V = v(vdd)*(v(jte) + (v(kte) - v(jte))*v(ramp))
