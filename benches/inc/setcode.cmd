*ng_script
* Moves the code bits to set_code (0 to 31) and TEST_EN to set_ten (0 or 1) at the
* present stop of a transient (inc/code.inc ramps them 30 us later). Sourced by the
* searches: `source $ROOT/benches/inc/setcode.cmd`.
.control
let sc_b4 = floor(set_code/16)
let sc_b3 = floor((set_code - 16*sc_b4)/8)
let sc_b2 = floor((set_code - 16*sc_b4 - 8*sc_b3)/4)
let sc_b1 = floor((set_code - 16*sc_b4 - 8*sc_b3 - 4*sc_b2)/2)
let sc_b0 = set_code - 16*sc_b4 - 8*sc_b3 - 4*sc_b2 - 2*sc_b1
let sc_o4 = @vk4[dc]
let sc_o3 = @vk3[dc]
let sc_o2 = @vk2[dc]
let sc_o1 = @vk1[dc]
let sc_o0 = @vk0[dc]
let sc_ote = @vkte[dc]
alter vj4 dc = $&sc_o4
alter vj3 dc = $&sc_o3
alter vj2 dc = $&sc_o2
alter vj1 dc = $&sc_o1
alter vj0 dc = $&sc_o0
alter vjte dc = $&sc_ote
alter vk4 dc = $&sc_b4
alter vk3 dc = $&sc_b3
alter vk2 dc = $&sc_b2
alter vk1 dc = $&sc_b1
alter vk0 dc = $&sc_b0
alter vkte dc = $&set_ten
let sc_t = time[length(time)-1] + 30u
alter vtch dc = $&sc_t
.endc
