model noise: output current noise of the whole circuit in the track phase
* ==============================================================================
* noise.sp    Output noise in the track phase at half scale
* ==============================================================================
* CLK and EN sit high, so the operating point is the track phase. hsense
* turns the output current into a voltage, 1 V per A, because .noise takes
* a voltage output.

.param range_hi=1
.param ibias='25u + 75u*range_hi'

* ------------------------------------------------------------------------------
* Supplies, pins and loads
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vnext VNX  0 3.3
vrefs VRS  0 3.3

vclk  CLKS 0 {vdd}
ven   ENS  0 {vdd}
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUTD CLK EN RANGE camsi
vout  OUTD OUT 0
xnext OUT VNX next_stage
xpd   VPD PDA IN photodiode
ipd   VPD PDA dc {ibias/2} ac 1

hsense NSENSE 0 vout 1

.control
op
print i(vout)
noise v(nsense) ipd dec 20 1k 10g 1
setplot noise2
print onoise_total inoise_total
setplot noise1
write noise.raw onoise_spectrum
.endc

.end
