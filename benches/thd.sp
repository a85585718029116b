thd: held output of a 437.5 kHz full-scale tone, 64 coherent samples
* ==============================================================================
* thd.sp    Distortion of the held output, 64 coherent samples
* ==============================================================================
* 437.5 kHz is 7 cycles in 64 samples at 4 MHz. The first hold that counts
* ends at 1.25 us, after the wake at 200 ns and about 0.6 us of settling.

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice

.param vdd=3.3 range_hi=1
.param ibias='25u + 75u*range_hi'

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
* Full-scale tone, 0 to I
* ------------------------------------------------------------------------------
xpd   VPD PDA IN photodiode
ipd   VPD PDA sin({ibias/2} {ibias/2} 437.5k 0 0 0)

.control
save i(v.xnext.vsense)
* Steps of at most 1 ns: the held samples read as with 0.5 ns, THD to 0.01 dB
* (design notes, section 35). The record starts 1.05 us after EN, where the
* low range's THD at fast_hot reads as with a 2.3 us lead (section 42).
tran 1n 17.05u
let iout = i(v.xnext.vsense)
settype notype iout
write thd.raw iout
meas tran iout_mean avg i(v.xnext.vsense) from=1.05u to=17u
.endc

.end
