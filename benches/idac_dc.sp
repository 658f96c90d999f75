idac_dc: threshold DAC unit, pedestal, code 8, hysteresis step, off-unit leakage, monotonicity
* C4..C0 and HYS reach idac through kit sg13g2_buf_1 cells (real CMOS levels) driven by bench sources.
* ITH ends in the comparator's own input (comp), with IPSI held low by a bench source (DET low).
Vdd vdd 0 {vdd}
* bias block stand-ins: 10 nA sunk out of IU, 10 nA out of comp's IB
Iu iu 0 10n
Icb cib 0 10n
Vc4 c4s 0 0
Vc3 c3s 0 0
Vc2 c2s 0 0
Vc1 c1s 0 0
Vc0 c0s 0 0
Vh hs 0 0
xb4 c4 c4s vdd 0 sg13g2_buf_1
xb3 c3 c3s vdd 0 sg13g2_buf_1
xb2 c2 c2s vdd 0 sg13g2_buf_1
xb1 c1 c1s vdd 0 sg13g2_buf_1
xb0 c0 c0s vdd 0 sg13g2_buf_1
xbh hys hs vdd 0 sg13g2_buf_1
x1 vdd 0 iu c4 c3 c2 c1 c0 hys ith idac
Vm ith ithc 0
Vpsi ipsi 0 0
xc vdd 0 ipsi ithc cib det hyso comp
.save i(vm) v(ith) v(vdd)
.control
set num_threads=1
echo "figures from the schematic of idac (comp as its load), estimated wire loads"
let ith = vector(32)
let ithh = vector(32)
let code = 0
let vd = 0
op
let vdv = v(vdd)
set vds = "$&vdv"
destroy
let vd = $vds
while code < 32
  let v4 = vd*floor(code/16)
  let v3 = vd*(floor(code/8) - 2*floor(code/16))
  let v2 = vd*(floor(code/4) - 2*floor(code/8))
  let v1 = vd*(floor(code/2) - 2*floor(code/4))
  let v0 = vd*(code - 2*floor(code/2))
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  alter vh dc = 0
  op
  let t = i(vm)
  set ts = "$&t"
  destroy
  let ith[code] = $ts
  alter vh dc = $&vd
  op
  let t = i(vm)
  set ts = "$&t"
  destroy
  let ithh[code] = $ts
  let code = code + 1
end
* unit: span of the 31 switched units
let iu_na = 1e9*(ith[31] - ith[0])/31
* pedestal: code 0, HYS low (no pedestal units: the leakage of the 33 off units, 31 code units and 2 HYS units)
let pedestal_na = 1e9*ith[0]
let ith_code8_na = 1e9*ith[8]
let ith_code8_hys_na = 1e9*ithh[8]
let hyst_na = 1e9*(ithh[8] - ith[8])
* off-unit leakage: code 0 holds all 33 units off; code 31 with HYS holds all 33 on
let iu_all = ithh[31]/33
let leak_pct = 100*ith[0]/33/iu_all
* monotonic: every step up in code raises ITH, at both HYS levels
let steps = ith[1,31] - ith[0,30]
let stepsh = ithh[1,31] - ithh[0,30]
let min_step_na = 1e9*vecmin(steps)
let max_step_na = 1e9*vecmax(steps)
let monotonic = 1
if vecmin(steps) <= 0
  let monotonic = 0
end
if vecmin(stepsh) <= 0
  let monotonic = 0
end
let ithn = ith*1e9
print ithn
echo "iu_na = $&iu_na"
echo "pedestal_na = $&pedestal_na"
echo "ith_code8_na = $&ith_code8_na"
echo "ith_code8_hys_na = $&ith_code8_hys_na"
echo "hyst_na = $&hyst_na"
echo "leak_pct = $&leak_pct"
echo "min_step_na = $&min_step_na"
echo "max_step_na = $&max_step_na"
echo "monotonic = $&monotonic"
.endc
.end
