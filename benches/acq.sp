acq: acquisition after a full-scale step, both directions, long tracks
* ==============================================================================
* acq.sp    Acquisition to 0.1% after steps of 0 to I and back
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

* Seven clock periods, then two tracks held open for 1.125 us so that the
* final value is the settled output, not the end of an ordinary track.
vclk  CLKS CLKP pulse(0 {vdd} 0 1n 1n 124n 250n 7)
vlong CLKP 0 pwl(0 0 1.75u 0 1.751u {vdd} 2.875u {vdd} 2.876u 0
+ 3.0u 0 3.001u {vdd} 3.125u {vdd} 3.126u 0 3.25u 0 3.251u {vdd} 3.375u {vdd} 3.376u 0
+ 3.5u 0 3.501u {vdd} 4.625u {vdd} 4.626u 0)
ven   ENS  0 pulse(0 {vdd} 200n 1n 1n 1 2)
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUT CLK EN RANGE camsi
xnext OUT VNX next_stage

* Steps at CLK falling edges, 0 to I at 1.625 us and I to 0 at 3.375 us
xpd   VPD PDA IN photodiode cpd={cpd}
ipd   VPD PDA pwl(0 0 1.6255u 0 1.6265u {ibias} 3.3755u {ibias} 3.3765u 0)

* The scale source only carries the range's bias into the control section.
vscale SCALE 0 {ibias}

* ------------------------------------------------------------------------------
* Last exit from a 0.1% band around the settled output
* ------------------------------------------------------------------------------
.control
save i(v.xnext.vsense) v(scale) i(v.xpd.vsense) v(clk)
* Steps of at most 0.5 ns: the last exit from the band moves by up to 1 ns
* against 0.2 ns steps at tt (design notes, section 35).
tran 0.5n 4.7u
let band = 1e-3*v(scale)[0]
meas tran final_up avg i(v.xnext.vsense) from=2.825u to=2.875u
meas tran final_down avg i(v.xnext.vsense) from=4.575u to=4.625u
let miss_up = abs(i(v.xnext.vsense) - final_up)
let miss_down = abs(i(v.xnext.vsense) - final_down)
meas tran settle_up when miss_up=$&band cross=last from=1.7505u to=2.875u
meas tran settle_down when miss_down=$&band cross=last from=3.5005u to=4.625u
let acq_up_ns = 1e9*(settle_up - 1.7505u)
let acq_down_ns = 1e9*(settle_down - 3.5005u)
let acq_ns = max(acq_up_ns, acq_down_ns)
print acq_up_ns acq_down_ns
print acq_ns

* record for the datasheet plot
let iout = i(v.xnext.vsense)
let iin = i(v.xpd.vsense)
let clk = v(clk)
let scale = v(scale)
settype notype iout iin clk scale
write acq.raw iout iin clk scale
.endc

.end
