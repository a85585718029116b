* ==============================================================================
* fixture.spice    Whole CAMSI, clocked, as in the THD testbench
* ==============================================================================
* Shared by the model's transient decks. The deck sets range_hi, drives
* CLKS and places the photocurrent source ipd from VPD to PDA.

.param ibias='25u + 75u*range_hi'

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vnext VNX  0 3.3
vrefs VRS  0 3.3

ven   ENS  0 pulse(0 {vdd} 200n 1n 1n 1 2)
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUT CLK EN RANGE camsi
xnext OUT VNX next_stage
xpd   VPD PDA IN photodiode

vscale SCALE 0 {ibias}
