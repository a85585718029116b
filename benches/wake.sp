wake: five wakes from power-down with light, at five clock phases
* ==============================================================================
* wake.sp    Time from EN to the first held sample within 1%
* ==============================================================================

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice

.param vdd=3.3 range_hi=0
.param ibias='25u + 75u*range_hi'

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vnext VNX  0 3.3
vrefs VRS  0 3.3

vclk  CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
* EN rises 5, 65, 125, 185 and 245 ns after a CLK fall, each time after more
* than 1 us of power-down, and falls again at 3, 6, 9 and 12 us.
ven   ENS  0 pwl(0 0
+ 1.130u 0 1.131u {vdd}  3.000u {vdd} 3.001u 0
+ 4.190u 0 4.191u {vdd}  6.000u {vdd} 6.001u 0
+ 7.250u 0 7.251u {vdd}  9.000u {vdd} 9.001u 0
+ 10.310u 0 10.311u {vdd} 12.000u {vdd} 12.001u 0
+ 13.370u 0 13.371u {vdd})
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUT CLK EN RANGE camsi
xnext OUT VNX next_stage

xpd   VPD PDA IN photodiode
ipd   VPD PDA {ibias/2}

* The scale source only carries the range's bias into the control section.
vscale SCALE 0 {ibias}

* ------------------------------------------------------------------------------
* First hold from which every held sample stays within 1%
* ------------------------------------------------------------------------------
* The settled value of each wake is the mean of the two holds that end 500
* and 250 ns before EN falls. A hold starts at a CLK fall (125 ns + k 250 ns)
* and its sample is the mean over its last 25 ns.
.control
save i(v.xnext.vsense) v(scale) v(in) v(vdd) i(v.xpd.vsense) v(en) v(clk)
* Steps of at most 1 ns: each wake reads as with 0.5 ns (design notes,
* section 35).
tran 1n 15u
let band = 1e-2*v(scale)[0]
let rise = vector(5)
let rise[0] = 1.1305u
let rise[1] = 4.1905u
let rise[2] = 7.2505u
let rise[3] = 10.3105u
let rise[4] = 13.3705u
let wake_each_ns = vector(5)
let wake = 0
while wake < 5
  let stop = 3u*(wake + 1)
  let from1 = stop - 525n
  let to1 = stop - 500n
  let from2 = stop - 275n
  let to2 = stop - 250n
  unlet settled1 settled2
  meas tran settled1 avg i(v.xnext.vsense) from=$&from1 to=$&to1
  meas tran settled2 avg i(v.xnext.vsense) from=$&from2 to=$&to2
  let settled = (settled1 + settled2)/2
  let start = 125n + 250n*ceil((rise[wake] - 125n)/250n)
  let first_good = start
  let hold = start
  while hold < stop - 500n
    let from = hold + 100n
    let to = hold + 125n
    unlet sample
    meas tran sample avg i(v.xnext.vsense) from=$&from to=$&to
    if abs(sample - settled) > band
      let first_good = hold + 250n
    end
    let hold = hold + 250n
  end
  let wake_each_ns[wake] = 1e9*(first_good - rise[wake])
  let wake = wake + 1
end
print wake_each_ns
let wake_ns = vecmax(wake_each_ns)
print wake_ns

* IN between the rails through every power-down and wake
meas tran in_min min v(in)
meas tran in_max max v(in)
let in_margin_v = min(in_min, vecmin(v(vdd)) - in_max)
print in_min in_max in_margin_v

* record for the datasheet plot
let iout = i(v.xnext.vsense)
let iin = i(v.xpd.vsense)
let en = v(en)
let clk = v(clk)
let scale = v(scale)
settype notype iout iin en clk scale
write wake.raw iout iin en clk scale
.endc

.end
