* Whether the transient reached its planned end (product measurement code, tested by
* tests/test_bench_scripts.py). A transient that stopped early ('timestep too small', or no
* convergence after a resume) leaves the control script running on a cut waveform, so the
* deck prints its figures only when run_ended is 1.
* In:  run_tstop, the planned end (s), and the current transient plot.
* Out: run_ended, 1 when the last time point is within 1 us of run_tstop, else 0 with a line
*      that says where the transient stopped. A run with no transient at all (its start
*      failed) has no time vector, and ngspice takes the test as false: run_ended stays 0.
.control
let run_ended = 0
let run_tend = time[length(time)-1]
if run_tend >= run_tstop - 1u
  let run_ended = 1
end
if run_ended = 0
  echo "the transient did not reach its end: no figures from this run"
  let run_tend_ms = run_tend*1000
  echo "it stopped at $&run_tend_ms ms"
end
.endc
