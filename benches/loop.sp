loop: closed-loop time constants of the input loop in track
* ==============================================================================
* loop.sp    Input loop time constants at dark and full scale
* ==============================================================================
* The input loop is H = K/(1 + a1 s + a2 s^2) from the photocurrent to G1,
* with a1 = C(G1)/gm1 and a2 = a1 C(IN)/gm(MC1). K/H at one frequency gives
* both, so tau_g1 = a1, tau_in = a2/a1, and the two poles follow. G3 seen
* the same way adds the switch and C(G3).

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice

.param vdd=3.3 range_hi=0 light=0 cpd=2p
.param ibias='25u + 75u*range_hi'

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vnext VNX  0 3.3
vrefs VRS  0 3.3

* CLK held high, so the switches are closed
vclk  CLKS 0 {vdd}
ven   ENS  0 {vdd}
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUT CLK EN RANGE camsi
xnext OUT VNX next_stage

xpd   VPD PDA IN photodiode cpd={cpd}
ipd   VPD PDA dc {light*ibias} ac 1

* ------------------------------------------------------------------------------
* Two-pole fit at 1 MHz against 1 kHz
* ------------------------------------------------------------------------------
.control
let omega = 2*pi*1e6
foreach level 0 1
  alterparam light=$level
  reset
  ac dec 1 1k 1meg
  let g1 = v(xdut.xcore.g1)
  let g3 = v(xdut.xcore.g3)
  let r1 = g1[0]/g1[3]
  let r3 = g3[0]/g3[3]
  let a1 = imag(r1)/omega
  let a2 = (1 - real(r1))/omega^2
  let tau_g1_ns = 1e9*a1
  let tau_in_ns = 1e9*a2/a1
  let tau_g3_ns = 1e9*imag(r3)/omega
  let zeta = a1/(2*sqrt(a2))
  let gm1_us = 1e6/mag(g1[0])
  echo "loop light=$level tau_g1_ns=$&tau_g1_ns tau_in_ns=$&tau_in_ns tau_g3_ns=$&tau_g3_ns zeta=$&zeta gm1_us=$&gm1_us"
  if $level = 0
    let tau_g1_dark_ns = tau_g1_ns
    let tau_in_dark_ns = tau_in_ns
    let tau_g3_dark_ns = tau_g3_ns
    let zeta_dark = zeta
    print tau_g1_dark_ns tau_in_dark_ns tau_g3_dark_ns zeta_dark
  else
    let tau_g1_full_ns = tau_g1_ns
    let tau_in_full_ns = tau_in_ns
    let tau_g3_full_ns = tau_g3_ns
    let zeta_full = zeta
    print tau_g1_full_ns tau_in_full_ns tau_g3_full_ns zeta_full
  end
end
.endc

.end
