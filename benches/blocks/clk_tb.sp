camsi_clk testbench
* ==============================================================================
* clk_tb.sp    Timing and supply current of camsi_clk
* ==============================================================================
*
* Corners are set by hand: mos_tt with vsup=3.3 and .temp 27, mos_ss with 3.0
* and -40, mos_ff with 3.6 and 85. tclk=60n puts the EN rise in a CLK low phase
* and tclk=185n in a CLK high phase.

.lib cornerMOShv.lib mos_tt
.include ../../ip/camsi_clk.spice

.param vsup = 3.3
.param tclk = 60n
.param vmid = {0.5*vsup}
.param vlow = {0.1*vsup}
.param vhigh = {0.9*vsup}
.param tfirst = {tclk + 125.5n + 250n*ceil((1u - tclk - 125.5n)/250n)}
.temp 27
* noopiter is kept because the direct operating point settles on a false
* solution at ss -40 C, while gmin stepping finds the right one.
.options method=gear reltol=1e-4 noopiter

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------

vsupply  supply  0        {vsup}
vidd     supply  vdd      0
vclock   clk_src 0        pulse(0 {vsup} {tclk} 1n 1n 124n 250n)
rclock   clk_src clk      50
venable  en_src  0        pulse(0 {vsup} 1u 1n 1n 10u 20u)
renable  en_src  en       50

xclk vdd 0 clk en phi phib camsi_clk

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* Sampling switches
xswitch1 input1 phi  held1 0 sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch2 input2 phi  held2 0 sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Dummy switches
xdummy1  held1  phib held1 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdummy2  held2  phib held2 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold-phase load switch
xholdsw  input1 phib hold  0 sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate node stand-ins
* The 10 Meg bias keeps the floating gate nodes defined in the operating point.
vbias    bias    0  1.0
rbias1   input1  bias 10meg
rbias2   input2  bias 10meg
rbias3   hold    bias 10meg
cinput1  input1  0  1p
cinput2  input2  0  1p
cheld1   held1   0  1p
cheld2   held2   0  1p
chold    hold    0  0.5p

* Wiring of the drawn core
cwirephi  phi   0    1.34f
cwirephib phib  0    7.73f
cwirepair phi   phib 0.34f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.tran 50p 3u

* Non-overlap gaps
.meas tran gap_hold   trig v(phi)  val={vmid} fall=1 td=2u targ v(phib) val={vmid} rise=1 td=2u
.meas tran gap_track  trig v(phib) val={vmid} fall=1 td=2u targ v(phi)  val={vmid} rise=1 td=2u

* Edges at the switch gates
.meas tran phi_rise   trig v(phi)  val={vlow}  rise=1 td=2u targ v(phi)  val={vhigh} rise=1 td=2u
.meas tran phi_fall   trig v(phi)  val={vhigh} fall=1 td=2u targ v(phi)  val={vlow}  fall=1 td=2u
.meas tran phib_rise  trig v(phib) val={vlow}  rise=1 td=2u targ v(phib) val={vhigh} rise=1 td=2u
.meas tran phib_fall  trig v(phib) val={vhigh} fall=1 td=2u targ v(phib) val={vlow}  fall=1 td=2u

* Clock delays
.meas tran clk_phi_rise trig v(clk) val={vmid} rise=1 td=2u targ v(phi) val={vmid} rise=1 td=2u
.meas tran clk_phi_fall trig v(clk) val={vmid} fall=1 td=2u targ v(phi) val={vmid} fall=1 td=2u

* First hold after EN rises
.meas tran en_first_hold    trig v(en)   val={vmid} rise=1 targ v(phib) val={vmid} rise=1
.meas tran first_hold_width trig v(phib) val={vmid} rise=1 targ v(phib) val={vmid} fall=1
.meas tran phi_min_before   min v(phi)  from=1u to={tfirst}
.meas tran phib_max_before  max v(phib) from=1u to={tfirst}

* Supply current
* idd_off is taken from the second CLK period to leave out the one-time charging
* of the gated stacks. It must match the static idd_leak.
.meas tran idd_leak   find i(vidd) at=0
.meas tran idd_off    avg  i(vidd) from={tclk+250n} to={tclk+750n}
.meas tran idd_on     avg  i(vidd) from=2u to=3u

.end
