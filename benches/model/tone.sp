model tone: held phase of a small tone about one DC level
* ==============================================================================
* tone.sp    Small 437.5 kHz tone about one DC level
* ==============================================================================
* The script sets level and runs one copy a level. The tone starts at t = 0,
* so it is steady when the first counted hold ends at 1.5 us.

.include fixture.spice

.param range_hi=1
.param level=0.5 amplitude=0.05

vclk  CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
ipd   VPD PDA sin({level*ibias} {amplitude*ibias} 437.5k 0 0 0)

.control
save i(v.xnext.vsense) i(v.xpd.vsense) v(scale)
* Steps of at most 1 ns, as in the THD testbench (design notes, section 35).
tran 1n 7.5u
let iout = i(v.xnext.vsense)
let iin = i(v.xpd.vsense)
let scale = v(scale)
settype notype iout iin scale
write tone.raw iout iin scale
.endc

.end
