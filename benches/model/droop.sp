model droop: held output over a 10 us hold at half scale
* ==============================================================================
* droop.sp    Held output over a 10 us hold, input steady
* ==============================================================================

.include fixture.spice

.param range_hi=1

* Seven clock periods, then CLK stays low from 1.625 us
vclk  CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n 7)
ipd   VPD PDA dc {ibias/2}

.control
save i(v.xnext.vsense) v(scale)
tran 1n 11.625u
let iout = i(v.xnext.vsense)
let scale = v(scale)
settype notype iout scale
write droop.raw iout scale
.endc

.end
