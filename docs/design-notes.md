# sortapsense: design notes

Each design failure met while building the detector, with its cause and its fix, newest
block last. Figures name the run that showed them; all are from schematics (estimated
wire and bottom-plate loads) unless said otherwise.

## Amplifier and bias (first pass)

- **Gate leakage of the input pair is 100 to 1000 times DR7's budget.** Cause: the kit's
  thin-oxide PMOS passes 0.3 to 0.5 pA per um2 of gate at the input pair's bias (PSP model,
  tt; 58 pA for 100u/2u at 1 uA, measured in a scratch sweep of single devices), and its
  .noise gives that current shot noise. A noise current i_n at a summing node refers to the
  input as i_n/(2 pi f Cin), so 200 um2 a side would give about 55 uVrms from 1 Hz. Fix:
  the input area is traded between this shot noise and 1/f noise (second pass); DR7's
  0.1 pA is not reachable with sg13_lv devices, which the specification requires.
- **The leakage sets the pseudo-resistance unless its direction is fixed.** Cause: gate
  current into a summing node must leave through the pseudo-resistor. Fix: the summing
  nodes' common mode floats until the pseudo-resistor's forward part carries the leakage;
  its reverse part, set by VPR against the output common mode, alone sets the feedback
  conductance, so fL follows the bias replica and not the leakage.
- **VCN from one low-Vt NMOS diode put the folding nodes at 0.11 V** (sinks in triode, CMFB
  saturated). Fix: two stacked diodes, VCN 0.65 V, folding nodes at 0.39 V.
- **VCM 15 to 130 mV low** from a starved diode stack (w 0.5 um, l 10 um). Fix: w 4 um,
  l 2 um; VCM within 0.2 mV of VDD/2 at tt and ff_hot.
- **Output common mode 60 mV off** because the CMFB could not supply enough top current
  through PMOS mirrors with large VDS errors. Fix: the fixed top source went from 2 units
  to 1 and the CMFB-controlled part from 3 to 5 (14 mV off).
- **No DC operating point once the pseudo-resistor is weak enough for 4 Hz:** ngspice falls
  back to a transient operating point, which voids .ac and .noise. First-pass workaround: a
  stronger pseudo-resistor (fL 13.5 Hz at tt, 18.9 Hz at ff_hot); the second pass takes it up.
- **Bias mirrors copy 20 to 55% high** with the user's diode near 0.8 V (no cascode, 5 nA
  units). Fix (second pass): cascoded outputs.
- **ngspice cannot address a bus-named device's parameters** (`@...xm1[0]...`). Fix: ig_pa
  is read as the pseudo-resistor's drain current, which at DC equals the input pair's gate
  current on that side.
