stb: loop gains of the regulated cascode and the regulated input
* ==============================================================================
* stb.sp    Phase margins of the two feedback loops
* ==============================================================================

.include ../ip/camsi.spice
.include parts/photodiode.spice
.include parts/next_stage.spice
.include parts/reference.spice

.param vdd=3.3 range_hi=1 light=0 clk_high=1 cpd=2p
.param ibias='25u + 75u*range_hi'

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vnext VNX  0 3.3
vrefs VRS  0 3.3

* Static clock: high tracks, low holds
vclk  CLKS 0 {vdd*clk_high}
ven   ENS  0 {vdd}
vrng  RNGS 0 {vdd*range_hi}
rclk  CLKS CLK 50
ren   ENS  EN  50
rrng  RNGS RANGE 50

xref  IREF ENS VRS reference
xdut  VDD 0 IREF IN OUT CLK EN RANGE camsi
xnext OUT VNX next_stage

xpd   VPD PDA IN photodiode cpd={cpd}
ipd   VPD PDA {light*ibias}

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* Both loops close inside their blocks, so neither can be broken. Each is
* measured as two node-to-node gains, one with a test current into each of
* its two nodes and every load in place. The loop gain is minus their
* product, exact while no third node couples the two.
iprin  0 IN              dc 0 ac 0
iprh   0 xdut.xcore.h    dc 0 ac 0
iprx   0 xdut.x          dc 0 ac 0
iprgt  0 xdut.xout.gate  dc 0 ac 0

.control
set input_pm = 1000
set output_pm = 1000
foreach clock 1 0
  foreach level 0 1
    alterparam clk_high=$clock
    alterparam light=$level
    reset

    * Input loop, IN and H
    alter iprin acmag=1
    alter iprh acmag=0
    ac dec 20 10k 10g
    let forward = v(xdut.xcore.h)/v(in)
    set first = $curplot
    alter iprin acmag=0
    alter iprh acmag=1
    ac dec 20 10k 10g
    let loop = -{$first}.forward*v(in)/v(xdut.xcore.h)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    unlet input_cross input_phase
    meas ac input_cross when loop_db=0
    meas ac input_phase find loop_phase when loop_db=0
    let this = 180 + input_phase
    let margin = min(this, $input_pm)
    set input_pm = "$&margin"
    echo "input loop clk_high=$clock light=$level margin_deg=$&this cross_hz=$&input_cross"
    alter iprh acmag=0

    * Regulated cascode, X and the pass gate, while tracking
    if $clock = 1
      alter iprx acmag=1
      ac dec 20 10k 10g
      let forward = v(xdut.xout.gate)/v(xdut.x)
      set first = $curplot
      alter iprx acmag=0
      alter iprgt acmag=1
      ac dec 20 10k 10g
      let loop = -{$first}.forward*v(xdut.x)/v(xdut.xout.gate)
      let loop_db = db(loop)
      let loop_phase = 180/pi*cph(loop)
      unlet output_cross output_phase
      meas ac output_cross when loop_db=0
      meas ac output_phase find loop_phase when loop_db=0
      let this = 180 + output_phase
      let margin = min(this, $output_pm)
      set output_pm = "$&margin"
      echo "output loop light=$level margin_deg=$&this cross_hz=$&output_cross"
      alter iprgt acmag=0
    end
  end
end

* Worst of track and hold, dark and full scale. Each crossing is removed
* before it is measured, so a loop that never crosses 0 dB stops the run
* instead of passing on the last loop's figure.
let input_pm_deg = $input_pm
let phase_margin_deg = $output_pm
print input_pm_deg phase_margin_deg
.endc

.end
