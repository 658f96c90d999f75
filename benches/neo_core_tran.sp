* neo_core_tran: psi current of the drawn core for a 1 mV tap
* x is the amplifier output for a 1 mV tap (62.5 mV peak differential, Gaussian, 0.5 ms FWHM)
* at 5 ms, driven around VCM from 5 kOhm a side. IPSI is held near the comparator's trip level
* by a bench source, whose current is Ipsi; the bias pins are ideal sinks at nominal.
* Figure: psi_tap_na, the peak of Ipsi above its resting value.
Vdd vdd 0 {vdd}
.param sig=0.2123m xpk=62.5m
Vcm vcm 0 {vdd/2}
Bp sp 0 V = v(vcm) + 0.5*xpk*exp(-(time-5m)^2/(2*sig^2))
Bn sn 0 V = v(vcm) - 0.5*xpk*exp(-(time-5m)^2/(2*sig^2))
Rsp sp xp 5k
Rsn sn xn 5k
Id1 ibd1 0 25n
Id2 ibd2 0 25n
Im1 ibm1 0 50n
Im2 ibm2 0 50n
xneo vdd 0 xp xn vcm ibd1 ibd2 ibm1 ibm2 ipsi neo_core
Vpsi ipsi 0 {vdd-0.55}
.control
echo "figures from neo_core as signoff/neo_core.toml runs it: its extracted layout (capacitance only) in the spec check"
tran 20u 9m 0 20u
let ipsi = i(vpsi)*1e9
meas tran ipsi_rest avg ipsi from=1m to=3m
meas tran ipsi_pk max ipsi from=3m to=8m
let psi_tap_na = ipsi_pk - ipsi_rest
print ipsi_rest psi_tap_na
.endc
.end
