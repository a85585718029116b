model gates: capacitance and output transconductance of G3 and G5 in hold
* ==============================================================================
* gates.sp    Charge steps on the held gates G3 and G5
* ==============================================================================
* The clock stops low, so G3 and G5 float. A known charge is then put on
* each gate in turn, and the step of the gate and of the held output gives
* the gate's capacitance and its transconductance to the output, which set
* the sampled kT/C noise.

.include fixture.spice

.param range_hi=1
.param charge=10f width=100n

* Seven clock periods, then CLK stays low from 1.625 us
vclk  CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n 7)
ipd   VPD PDA dc {ibias/2}

* Top-level names reach the core's labelled gate nets
iq3   0 xdut.xcore.g3 pulse(0 {charge/width} 2.0u 1n 1n {width-1n} 10u)
iq5   0 xdut.xcore.g5 pulse(0 {charge/width} 2.4u 1n 1n {width-1n} 10u)

.control
save i(v.xnext.vsense) v(xdut.xcore.g3) v(xdut.xcore.g5) v(scale)
tran 1n 2.75u
let iout = i(v.xnext.vsense)
let g3 = v(xdut.xcore.g3)
let g5 = v(xdut.xcore.g5)
let scale = v(scale)
settype notype iout g3 g5 scale
write gates.raw iout g3 g5 scale
.endc

.end
