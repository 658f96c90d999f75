* neo_core: the analog nonlinear energy operator, psi = x'^2 - x*x''
* (J. F. Kaiser, "On a simple algorithm to calculate the 'energy' of a signal", 1990).
* Two capacitor-current differentiators make x' = tau*dx/dt and x'' = tau^2*d2x/dt2 from
* the filtered amplifier output x; MULT1 squares x' (gate and body), MULT2 multiplies x''
* (gate, the narrow input range) by x (body, the wide one); the subtractor gives
* Ipsi = K*(x'^2 - x*x'') as a current into the comparator node.
* Each differentiator's CMFB loop is closed here by joining CMO to CMI by name, so a
* stability bench can open it at that port pair without copying the circuit.
* This is the core drawn in release 2; it holds no devices of its own.
.subckt neo_core VDD VSS XP XN VCM IB_D1 IB_D2 IB_M1 IB_M2 IPSI
xdiff1 VDD VSS XP XN XDP XDN VCM IB_D1 CMD1 CMD1 diff
xdiff2 VDD VSS XDP XDN XDDP XDDN VCM IB_D2 CMD2 CMD2 diff
xmult1 VDD VSS XDP XDN XDP XDN I1P I1N IB_M1 mult
xmult2 VDD VSS XDDP XDDN XP XN I2P I2N IB_M2 mult
xsub VDD VSS I1P I1N I2P I2N IPSI sub
.ends neo_core
