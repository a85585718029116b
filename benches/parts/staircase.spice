* ==============================================================================
* staircase.spice    Whole CAMSI woken by EN, eight-level staircase input
* ==============================================================================
* Shared by typ.sp and saturation.sp, which differ only in what they record.
* The deck includes the top level and the other parts, and sets vdd and
* range_hi.

.param ibias='25u + 75u*range_hi'
.param t0=1u step=500n

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vnext VNX  0 3.3
vrefs VRS  0 3.3

vclk  CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
ven   ENS  0 pulse(0 {vdd} 200n 1n 1n 1 2)
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUT CLK EN RANGE camsi
xnext OUT VNX next_stage

* ------------------------------------------------------------------------------
* Photodiode staircase, 8 levels over 0 to I, 2 periods each
* ------------------------------------------------------------------------------
* Each step lands 5 ns into a track phase, away from every measured window.
xpd   VPD PDA IN photodiode
ipd   VPD PDA pwl(0 0
+ {t0+1*step+5n} 0                 {t0+1*step+7n} {1*ibias/7}
+ {t0+2*step+5n} {1*ibias/7}       {t0+2*step+7n} {2*ibias/7}
+ {t0+3*step+5n} {2*ibias/7}       {t0+3*step+7n} {3*ibias/7}
+ {t0+4*step+5n} {3*ibias/7}       {t0+4*step+7n} {4*ibias/7}
+ {t0+5*step+5n} {4*ibias/7}       {t0+5*step+7n} {5*ibias/7}
+ {t0+6*step+5n} {5*ibias/7}       {t0+6*step+7n} {6*ibias/7}
+ {t0+7*step+5n} {6*ibias/7}       {t0+7*step+7n} {7*ibias/7})

* The scale source only carries the range's bias into the control section.
vscale SCALE 0 {ibias}
