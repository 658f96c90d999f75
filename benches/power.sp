* power: quiescent power of the whole detector (transistors), TEST_EN low, code 13 (nominal)
* P = VDD*I(VDD), averaged over a quiet 20 ms after 50 ms of settling: the bench's 100 nA
* reference is drawn from VDD, so it is counted, and so are the kit buffers on the code,
* TEST_EN and DET lines.
Vdd vdd 0 {vdd}
.include inc/chip.inc
.save v(vdd) i(vdd)
.control
tran 50u 70m 0 50u
meas tran idd_avg avg i(vdd) from=50m to=70m
meas tran vdd_avg avg v(vdd) from=50m to=70m
echo "figures from neo_core's extracted layout (capacitance only; its schematic under --schematic), every other leaf from its schematic, estimated wire loads; from a transient"
let p_uw = -idd_avg*vdd_avg*1e6
print p_uw
.endc
.end
