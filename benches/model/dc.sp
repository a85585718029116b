model dc: held and tracked output at 17 DC levels over 0 to I
* ==============================================================================
* dc.sp    Static transfer of the whole circuit at 17 levels
* ==============================================================================
* Each level lasts two clock periods and steps 5 ns into a track phase. The
* first hold after a step shows the settling, the second the static value.

.include fixture.spice

.param range_hi=1
.param t0=1u dwell=500n

vclk  CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
ipd   VPD PDA pwl(0 0
+ {t0+ 1*dwell+5n} {0*ibias/16}  {t0+ 1*dwell+7n} {1*ibias/16}
+ {t0+ 2*dwell+5n} {1*ibias/16}  {t0+ 2*dwell+7n} {2*ibias/16}
+ {t0+ 3*dwell+5n} {2*ibias/16}  {t0+ 3*dwell+7n} {3*ibias/16}
+ {t0+ 4*dwell+5n} {3*ibias/16}  {t0+ 4*dwell+7n} {4*ibias/16}
+ {t0+ 5*dwell+5n} {4*ibias/16}  {t0+ 5*dwell+7n} {5*ibias/16}
+ {t0+ 6*dwell+5n} {5*ibias/16}  {t0+ 6*dwell+7n} {6*ibias/16}
+ {t0+ 7*dwell+5n} {6*ibias/16}  {t0+ 7*dwell+7n} {7*ibias/16}
+ {t0+ 8*dwell+5n} {7*ibias/16}  {t0+ 8*dwell+7n} {8*ibias/16}
+ {t0+ 9*dwell+5n} {8*ibias/16}  {t0+ 9*dwell+7n} {9*ibias/16}
+ {t0+10*dwell+5n} {9*ibias/16}  {t0+10*dwell+7n} {10*ibias/16}
+ {t0+11*dwell+5n} {10*ibias/16} {t0+11*dwell+7n} {11*ibias/16}
+ {t0+12*dwell+5n} {11*ibias/16} {t0+12*dwell+7n} {12*ibias/16}
+ {t0+13*dwell+5n} {12*ibias/16} {t0+13*dwell+7n} {13*ibias/16}
+ {t0+14*dwell+5n} {13*ibias/16} {t0+14*dwell+7n} {14*ibias/16}
+ {t0+15*dwell+5n} {14*ibias/16} {t0+15*dwell+7n} {15*ibias/16}
+ {t0+16*dwell+5n} {15*ibias/16} {t0+16*dwell+7n} {16*ibias/16})

.control
save i(v.xnext.vsense) i(v.xpd.vsense) v(scale)
* Steps of at most 1 ns, as in the THD testbench (design notes, section 35).
tran 1n 9.6u
let iout = i(v.xnext.vsense)
let iin = i(v.xpd.vsense)
let scale = v(scale)
settype notype iout iin scale
write dc.raw iout iin scale
.endc

.end
