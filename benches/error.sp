error: held error of the worst of nine DC levels, no mismatch
* ==============================================================================
* error.sp    Held error at nine DC levels over 0 to I
* ==============================================================================

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice

.param vdd=3.3 range_hi=1
.param ibias='25u + 75u*range_hi'
.param t0=1u dwell=1u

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
* Nine DC levels, four periods each
* ------------------------------------------------------------------------------
* Each step lands 5 ns into a track phase.
xpd   VPD PDA IN photodiode
ipd   VPD PDA pwl(0 0
+ {t0+1*dwell+5n} 0             {t0+1*dwell+7n} {1*ibias/8}
+ {t0+2*dwell+5n} {1*ibias/8}   {t0+2*dwell+7n} {2*ibias/8}
+ {t0+3*dwell+5n} {2*ibias/8}   {t0+3*dwell+7n} {3*ibias/8}
+ {t0+4*dwell+5n} {3*ibias/8}   {t0+4*dwell+7n} {4*ibias/8}
+ {t0+5*dwell+5n} {4*ibias/8}   {t0+5*dwell+7n} {5*ibias/8}
+ {t0+6*dwell+5n} {5*ibias/8}   {t0+6*dwell+7n} {6*ibias/8}
+ {t0+7*dwell+5n} {6*ibias/8}   {t0+7*dwell+7n} {7*ibias/8}
+ {t0+8*dwell+5n} {7*ibias/8}   {t0+8*dwell+7n} {8*ibias/8})

* The scale source only carries the range's bias into the control section.
vscale SCALE 0 {ibias}

* ------------------------------------------------------------------------------
* Record for the post script, which takes the last two holds of each level
* against the ends of their tracks
* ------------------------------------------------------------------------------
.control
save i(v.xnext.vsense) i(v.xpd.vsense) v(scale)
* Steps of at most 1 ns: the held error reads as with 0.5 ns to 0.0001%
* (design notes, section 35).
tran 1n 10u
let iout = i(v.xnext.vsense)
let iin = i(v.xpd.vsense)
let scale = v(scale)
settype notype iout iin scale
write error.raw iout iin scale
.endc

.end
