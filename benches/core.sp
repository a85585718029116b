core: held error of camsi_core alone at three levels, high range
* ==============================================================================
* core.sp    Held error of the core with the bench's own bias
* ==============================================================================
* The bias voltages come from diodes of the same devices and fingers as the
* bias block, fed by the bench's currents, so they follow the corner. X and
* OUT are held where the regulated cascode and the next stage would hold them.

.include ../ip/camsi_core.spice
.include parts/photodiode.spice

.param vdd=3.3
.param ibias=100u
.param t0=1u dwell=750n

* ------------------------------------------------------------------------------
* Supplies and range
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vpd   VPD  0 3.3
vrhi  RHI  0 {vdd}
vrhib RHIB 0 0
venb  ENB  0 0

* VBB sits at VDD in the high range, as camsi_bias holds it, so the booster's
* load is off.
vbb   VBB  0 {vdd}

* ------------------------------------------------------------------------------
* Bias diodes
* ------------------------------------------------------------------------------
ibpc  VBPC 0 25u
xbpc  VBPC VBPC VDD VDD sg13_hv_pmos w=5.5u l=2u  as=1.87p ad=1.87p ps=11.68u pd=11.68u
ibp   VBP  0 25u
xbp   PR   VBP  VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xbpcc VBP  VBPC PR  VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
ibpm  VBPM 0 {ibias}
xbpm  VBPM VBPM RBM VDD sg13_hv_pmos w=3.2u l=0.4u as=1.09p ad=1.09p ps=7.08u pd=7.08u
xbrm  RBM  0    VDD VDD sg13_hv_pmos w=19u l=1u as=6.46p ad=6.46p ps=39.68u pd=39.68u
ibns  VDD  VBNS 25u
xbns  VBNS VBNS 0 0 sg13_hv_nmos w=5u  l=5u   as=1.7p ad=1.7p ps=10.68u pd=10.68u
ibn   VDD  VBN  25u
xbnc  VBN  VBNS NR 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xbn   NR   VBN  0 0  sg13_hv_nmos w=24u l=8u   ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
ibnc  VDD  VBNC 25u
xbncd VBNC VBNC 0 0  sg13_hv_nmos w=2.6u l=5u  as=0.88p ad=0.88p ps=5.88u pd=5.88u

* ------------------------------------------------------------------------------
* Non-overlapping switch clocks, 4 MHz, 1 ns edges
* ------------------------------------------------------------------------------
vphi  PHIS  0 pulse(0 {vdd} 3n 1n 1n 119n 250n)
vphib PHIBS 0 pulse({vdd} 0 0 1n 1n 126n 250n)
rphi  PHIS  PHI  50
rphib PHIBS PHIB 50

* ------------------------------------------------------------------------------
* Core, its loads and the photodiode
* ------------------------------------------------------------------------------
xcore VDD 0 IN OUT X PHI PHIB VBP VBPC VBPM VBN VBNC VBNS VBB RHI RHIB ENB camsi_core
vx    XS   0 {vdd-0.85}
vxm   XS   X 0
vout  OUTS 0 1.1
voutm OUTS OUT 0

xpd   VPD PDA IN photodiode
ipd   VPD PDA pwl(0 0
+ {t0+1*dwell+5n} 0             {t0+1*dwell+7n} {ibias/2}
+ {t0+2*dwell+5n} {ibias/2}     {t0+2*dwell+7n} {ibias})

vscale SCALE 0 {ibias}

* ------------------------------------------------------------------------------
* Record for the post script, held current out of X less the sinks on OUT
* ------------------------------------------------------------------------------
.control
save i(vxm) i(voutm) i(v.xpd.vsense) v(scale)
tran 0.5n 3.25u
let iout = -i(vxm) - i(voutm)
let iin = i(v.xpd.vsense)
let scale = v(scale)
settype notype iout iin scale
write core.raw iout iin scale
.endc

.end
