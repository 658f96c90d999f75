// stepguard: bounds the transient step while a sensed node of the comparator is inside a
// window (bench element; it draws no current and loads nothing).
// The kit's PSP transistors, compiled for ngspice through OSDI, have no voltage limiting,
// and ngspice starts a retried step from the last Newton iterate. A single step that
// spans the comparator's edge (Schmitt snap and hysteresis switch together) can leave the
// rails, run to NaN, and every retry then starts from NaN. Inside the window
// lo + klo*V(vdd) < V(a) < V(vdd) - hi the step is at most tguard.
`include "disciplines.vams"

module stepguard(vdd, a);
  inout vdd, a;
  electrical vdd, a;
  parameter real lo = 0.0;                    // lower edge of the window (V) ...
  parameter real klo = 0.0;                   // ... plus this fraction of VDD
  parameter real hi = 0.1;                    // upper edge: this far below VDD (V)
  parameter real tguard = 1e-6 from (0:inf);  // largest step inside the window (s)
  analog begin
    I(vdd) <+ 0.0;
    I(a) <+ 0.0;
    if (V(a) > lo + klo*V(vdd) && V(a) < V(vdd) - hi)
      $bound_step(tguard);
  end
endmodule
