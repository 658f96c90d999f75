// stepguard: bounds the transient step while a sensed node of the comparator is inside a
// window, or while it moves fast (bench element; it draws no current and loads nothing).
// The kit's PSP transistors, compiled for ngspice through OSDI, have no voltage limiting,
// and ngspice starts a retried step from the last Newton iterate. A single step that
// spans the comparator's edge (Schmitt snap and hysteresis switch together) can leave the
// rails, run to NaN, and every retry then starts from NaN. Inside the window
// lo + klo*V(vdd) < V(a) < V(vdd) - hi the step is at most tguard. With dvmax set, a step
// is also at most dvmax over the node's last slope, so a fast swing can't jump the window.
`include "disciplines.vams"

module stepguard(vdd, a);
  inout vdd, a;
  electrical vdd, a, lag;
  parameter real lo = 0.0;                    // lower edge of the window (V) ...
  parameter real klo = 0.0;                   // ... plus this fraction of VDD
  parameter real hi = 0.1;                    // upper edge: this far below VDD (V)
  parameter real tguard = 1e-6 from (0:inf);  // largest step inside the window (s)
  parameter real dvmax = 0.0 from [0:inf);     // if set: a step moves V(a) at most this far (V)
  real rate, bound;
  analog begin
    I(vdd) <+ 0.0;
    I(a) <+ 0.0;
    // lag follows a through a 1 us first-order lag, so their difference over 1 us is the
    // node's recent slope; slopes under 1 V/s never bound the step
    I(lag) <+ (V(lag) - V(a))*1e-9 + ddt(1e-15*V(lag));
    rate = abs(V(a) - V(lag))/1e-6;
    // one bound, the smaller of the two: here a second $bound_step call replaced the first
    bound = 1.0;
    if (V(a) > lo + klo*V(vdd) && V(a) < V(vdd) - hi)
      bound = tguard;
    if (dvmax > 0.0 && rate > 1.0 && dvmax/rate < bound)
      bound = dvmax/rate;
    if (bound < 1.0)
      $bound_step(bound);
  end
endmodule
