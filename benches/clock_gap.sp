clock_gap: non-overlap gaps of camsi_clk at the core's switch gates
* ==============================================================================
* clock_gap.sp    Non-overlap gaps of camsi_clk into the switch load
* ==============================================================================

.include ../ip/camsi_clk.spice

.param vdd=3.3 vmemory=1.3

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}

vclk  CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
ven   ENS  0 pulse(0 {vdd} 200n 1n 1n 1 2)
rclk  CLKS CLK 50
ren   ENS  EN  50

xclk  VDD 0 CLK EN PHI PHIB camsi_clk

* ------------------------------------------------------------------------------
* Switch gates of camsi_core
* ------------------------------------------------------------------------------
* The channels sit at a memory gate voltage, so the gates load PHI and PHIB
* as they do in the core.
vmem  MEM  0 {vmemory}

* Sampling switches
xm2   MEM  PHI  MEM 0 sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4   MEM  PHI  MEM 0 sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Dummies and hold-phase load switch
xmd3  MEM  PHIB MEM 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd5  MEM  PHIB MEM 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgh  MEM  PHIB MEM 0 sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wiring of PHI and PHIB, the sums of their capacitors in the core's
* extracted layout
cphi      PHI  0    1.34f
cphib     PHIB 0    7.73f
cphiphib  PHI  PHIB 0.34f

* ------------------------------------------------------------------------------
* Worst gaps over six periods after the wake
* ------------------------------------------------------------------------------
* Each measure is removed before it runs, so a failed one leaves no stale
* value, and the expression that uses it raises an error that voids the run.
* The windows open in the middle of a CLK phase, so an overlap reads as a
* negative gap.
.control
save v(phi) v(phib) v(vdd)
tran 20p 2.6u 0 100p
let vmid = 0.5*mean(v(vdd))
let gap_hold_ns = 1e3
let gap_track_ns = 1e3
let period = 0
while period < 6
  let hold_from = 1.06u + 250n*period
  let track_from = 1.185u + 250n*period
  unlet gap_hold gap_track
  meas tran gap_hold trig v(phi) val=$&vmid fall=1 td=$&hold_from targ v(phib) val=$&vmid rise=1 td=$&hold_from
  meas tran gap_track trig v(phib) val=$&vmid fall=1 td=$&track_from targ v(phi) val=$&vmid rise=1 td=$&track_from
  let gap_hold_ns = min(gap_hold_ns, 1e9*gap_hold)
  let gap_track_ns = min(gap_track_ns, 1e9*gap_track)
  let period = period + 1
end
let clock_gap_ns = min(gap_hold_ns, gap_track_ns)
print gap_hold_ns gap_track_ns
print clock_gap_ns
.endc

.end
