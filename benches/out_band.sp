out_band: level of X held by camsi_out on a replica of the core's mirror
* ==============================================================================
* out_band.sp    Level of X against VXREF at both ranges
* ==============================================================================
* X is fed as the core feeds it: a copy of M7 with its degeneration and
* cascode on VBPM, its gate D6 from a cascoded diode copy of M6 carrying
* I5, and a copy of MC3's two units on VBNC with the memory current below.
* The bias voltages come from diodes of camsi_bias's devices fed by the
* bias block's currents, so they follow the corner. OUT is held at the
* compliance limits, so the row judges X's level and not OUT's current.

.include ../ip/camsi_out.spice

.param vdd=3.3
.param range_hi=0
.param vout=0.85
.param ibias={range_hi ? 100u : 25u}
.param rlo={range_hi ? 0 : vdd}
.param tstep=1u

* ------------------------------------------------------------------------------
* Supplies and range
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vrlo  RLO  0 {rlo}
venb  ENS  0 0
renb  ENS  ENB 50

* ------------------------------------------------------------------------------
* Bias diodes
* ------------------------------------------------------------------------------
* VBP and VBPC as in benches/core.sp, 25 uA each
ibpc  VBPC 0 25u
xbpc  VBPC VBPC VDD VDD sg13_hv_pmos w=5.5u l=2u  as=1.87p ad=1.87p ps=11.68u pd=11.68u
ibp   VBP  0 25u
xbp   PR   VBP  VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xbpcc VBP  VBPC PR  VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* VBPM diode at I, with the high range's width joined by RLO
ibpm  VBPM 0 {ibias}
xbpm1 VBPM VBPM RBM VDD sg13_hv_pmos w=2.4u l=0.4u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xbpm2 BM2  VBPM RBM VDD sg13_hv_pmos w=0.8u l=0.4u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xsbm  VBPM RLO  BM2 VDD sg13_hv_pmos w=4u   l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbrm  RBM  0    VDD VDD sg13_hv_pmos w=19u  l=1u   as=6.46p ad=6.46p ps=39.68u pd=39.68u

* VXREF follower of camsi_bias on VBPM
xmxs  PX    VBP  VDD   VDD   sg13_hv_pmos w=10u l=5u   as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmxc  VXREF VBPC PX    VDD   sg13_hv_pmos w=10u l=0.4u as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmxf  0     VBPM VXREF VXREF sg13_hv_pmos w=80u l=0.4u as=27.2p ad=27.2p ps=160.68u pd=160.68u

* VBA diode at 25 uA, 5/8 high and 20/8 low
iba   VDD  VBA 25u
xmba1 VBA  VBA  0   0 sg13_hv_nmos w=5u  l=8u    as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xmba2 BA2  VBA  0   0 sg13_hv_nmos w=15u l=8u    as=5.1p  ad=5.1p  ps=30.68u pd=30.68u
xsba  VBA  RLO  BA2 0 sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* VBNC from the high range's diode, as in benches/core.sp. It only sets D3.
ibnc  VDD  VBNC 25u
xbncd VBNC VBNC 0 0 sg13_hv_nmos w=2.6u l=5u as=0.88p ad=0.88p ps=5.88u pd=5.88u

* camsi_bias's wire estimates of VBA and VXREF
cwvba VBA   0 40f
cwvxr VXREF 0 40f

* ------------------------------------------------------------------------------
* Mirror and sink replica at X
* ------------------------------------------------------------------------------
* I5 is 2I dark and 4I at full scale, the memory current I and 2I. Both
* step at tstep with a 1 ns edge.
i5    D6 0 pwl(0 {2*ibias} {tstep} {2*ibias} {tstep+1n} {4*ibias})
i3    D3 0 pwl(0 {ibias}   {tstep} {ibias}   {tstep+1n} {2*ibias})

xm6a  S6  D6  R6A VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr6a  R6A 0   VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xm6b  S6  D6  R6B VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr6b  R6B 0   VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xmc6  D6  VBPM S6 VDD sg13_hv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u

xm7a  S7  D6  R7A VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr7a  R7A 0   VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xm7b  S7  D6  R7B VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr7b  R7B 0   VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xmc7  X   VBPM S7 VDD sg13_hv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u

xmc3a X   VBNC D3 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc3b X   VBNC D3 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmpdx X   ENB  0  0 sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* X and OUT wiring of the core, the sums of their capacitors in
* build/extracted/camsi_core.spice (44.8 fF and 16.1 fF)
cwx   X   0 45f
cwout OUT 0 16f

* ------------------------------------------------------------------------------
* Block and OUT
* ------------------------------------------------------------------------------
* OUT is held at the compliance limit through 50 ohm. The source stands for
* the sink legs and the next stage, whose 1 pF of wiring is kept.
xdut  VDD 0 X OUT VBA VXREF ENB camsi_out
vout  OUTS 0 {vout}
rout  OUTS OUT 50
cnext OUTS 0 1p

* ------------------------------------------------------------------------------
* X - VXREF over the last 100 ns of dark and of full scale
* ------------------------------------------------------------------------------
* The worst of the eight cases is printed with its sign, so an offset or a
* ringing of either sign outside the band fails.
.control
set num_threads=1
save v(x) v(vxref) v(xdut.gate)
set worst = 0
foreach range 0 1
  foreach level 0.85 1.6
    alterparam range_hi = $range
    alterparam vout = $level
    reset
    tran 0.2n 2u
    let offset = 1e3*(v(x) - v(vxref))
    meas tran dark_low  min offset from=0.9u to=1u
    meas tran dark_high max offset from=0.9u to=1u
    meas tran full_low  min offset from=1.9u to=2u
    meas tran full_high max offset from=1.9u to=2u
    meas tran gate_dark avg v(xdut.gate) from=0.9u to=1u
    meas tran gate_full avg v(xdut.gate) from=1.9u to=2u
    echo "case range_hi=$range out=$level dark $&dark_low $&dark_high full $&full_low $&full_high mV gate $&gate_dark $&gate_full V"
    foreach value $&dark_low $&dark_high $&full_low $&full_high
      if abs($value) > abs($worst)
        set worst = $value
      end
    end
  end
end
echo "x_band_mv = $worst"
.endc

.end
