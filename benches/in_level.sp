in_level: IN against M3's drain D3 at dark and full scale, track
* ==============================================================================
* in_level.sp    IN against D3 at dark and full scale
* ==============================================================================

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice

.param vdd=3.3 range_hi=0 cpd=2p
.param ibias='25u + 75u*range_hi'

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vnext VNX  0 3.3
vrefs VRS  0 3.3

* CLK held high, so the memory tracks throughout
vclk  CLKS 0 {vdd}
ven   ENS  0 pulse(0 {vdd} 100n 1n 1n 1 2)
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUT CLK EN RANGE camsi
xnext OUT VNX next_stage

* Dark until 1.5 us, then full scale
xpd   VPD PDA IN photodiode cpd={cpd}
ipd   VPD PDA pwl(0 0 1.5u 0 1.6u {ibias})

* ------------------------------------------------------------------------------
* Settled levels, in mV
* ------------------------------------------------------------------------------
.control
save v(in) v(xdut.xcore.d3) v(xdut.xcore.gb) v(xdut.vbnc)
tran 1n 3u
meas tran in_dark avg v(in) from=1.4u to=1.5u
meas tran d3_dark avg v(xdut.xcore.d3) from=1.4u to=1.5u
meas tran in_full avg v(in) from=2.9u to=3u
meas tran d3_full avg v(xdut.xcore.d3) from=2.9u to=3u
meas tran gb_dark avg v(xdut.xcore.gb) from=1.4u to=1.5u
meas tran vbnc_dark avg v(xdut.vbnc) from=1.4u to=1.5u
let in_d3_dark_mv = 1000*(in_dark - d3_dark)
let in_d3_full_mv = 1000*(in_full - d3_full)
let gb_vbnc_mv = 1000*(gb_dark - vbnc_dark)
print in_d3_dark_mv in_d3_full_mv gb_vbnc_mv
.endc

.end
