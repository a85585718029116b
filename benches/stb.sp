stb: loop gains of the regulated cascode, the regulated input and its booster
* ==============================================================================
* stb.sp    Phase margins of the input, booster and output loops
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
iprgb  0 xdut.xcore.gb   dc 0 ac 0

.control
set input_pm = 1000
set output_pm = 1000
set booster_pm = 1000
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

    * Booster loop, IN and GB, in the low range where the booster runs. The
    * first run also gives the booster's own gain and its -3 dB frequency.
    let range_now = @vrng[dc]
    if range_now < 1
      alter iprin acmag=1
      ac dec 20 10k 10g
      let forward = v(xdut.xcore.gb)/v(in)
      let gain_db = db(forward)
      let gain_low = real(gain_db[0])
      set booster_gain = "$&gain_low"
      let gain_3db = gain_low - 3
      unlet booster_f3
      meas ac booster_f3 when gain_db=gain_3db
      set booster_band = "$&booster_f3"
      set first = $curplot
      alter iprin acmag=0
      alter iprgb acmag=1
      ac dec 20 10k 10g
      let loop = -{$first}.forward*v(in)/v(xdut.xcore.gb)
      let loop_db = db(loop)
      let loop_phase = 180/pi*cph(loop)
      unlet booster_cross booster_phase
      meas ac booster_cross when loop_db=0
      meas ac booster_phase find loop_phase when loop_db=0
      let this = 180 + booster_phase
      let margin = min(this, $booster_pm)
      set booster_pm = "$&margin"
      echo "booster loop clk_high=$clock light=$level margin_deg=$&this cross_hz=$&booster_cross gain_db=$booster_gain f3_hz=$booster_band"
      alter iprgb acmag=0
    end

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
* instead of passing on the last loop's figure. booster_pm_deg reads 1000
* in the high range, where the booster is off and was not measured.
let input_pm_deg = $input_pm
let phase_margin_deg = $output_pm
let booster_pm_deg = $booster_pm
print input_pm_deg phase_margin_deg booster_pm_deg
.endc

.end
