* ==============================================================================
* camsi_bias.spice    Reference mirror and per-range bias voltages
* ==============================================================================

.subckt camsi_bias VDD VSS IREF ENB RHI VBP VBPC VBPM VBN VBNC VBNS VBA VXREF VBB

* ------------------------------------------------------------------------------
* Local control
* ------------------------------------------------------------------------------
xien  ENL  ENB VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xienn ENL  ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirp  RLO  RHI VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xirn  RLO  RHI VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* IREF diode
* ------------------------------------------------------------------------------
* The pin reaches the diode through a gate that opens in power-down, where
* the pin is held at VSS, so neither the reference's shunt nor a system sink
* that stays on can draw supply current.
xtrn  IREF ENL VBP VSS sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtrp  IREF ENB VBP VDD sg13_hv_pmos w=8u  l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpin  IREF ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Same unit and cascode as the legs of the core, so both sit at one Vsd.
* The other PMOS sources below only set bias voltages, so they are 10/1,
* which keeps VBP light for the wake.
xmpr  PR   VBP  VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmprc VBP  VBPC PR  VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* ------------------------------------------------------------------------------
* Start-up path and VBPC
* ------------------------------------------------------------------------------
* The uncascoded unit MPS does not need VBPC, so it breaks the loop through
* the cascoded diode that would otherwise rest with no current.
xmps  NSD  VBP  VDD VDD sg13_hv_pmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u
* Every NMOS on NSD is drawn in 6/4 fingers. The diode is two halves around
* the replica's sink xrci, which it sets at half its current.
xmnsd  NSD NSD  VSS VSS sg13_hv_nmos w=6u  l=4u   as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmnsd2 NSD NSD  VSS VSS sg13_hv_nmos w=6u  l=4u   as=2.04p ad=2.04p ps=12.68u pd=12.68u

* VBPC diode 5.5/2: VDD - 1.47 V at 25 uA (tt). Every PMOS it cascodes runs
* at 25 uA a unit in both ranges, so it is not switched.
xmbpc VBPC VBPC VDD VDD sg13_hv_pmos w=5.5u l=2u  as=1.87p ad=1.87p ps=11.68u pd=11.68u
xmsp1 VBPC NSD  VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.04p ps=24.68u pd=12.34u

* ------------------------------------------------------------------------------
* VBPM and VXREF
* ------------------------------------------------------------------------------
* The mirror cascodes see 2I to 4I, so VBPM comes from a short diode at I
* whose Vsg tracks the cascode's Vt and the mirror's Vdsat together. The
* high range adds width, because its full-scale density is four times the
* low range's at the same width. The triode PMOS under it is a quarter of
* the mirror's source degeneration at a quarter of its full-scale current,
* so VBPM follows the same drop.
* The diode is three units of xmbm2's size, drawn interdigitated with it.
xmbm1  VBPM VBPM RBM VDD sg13_hv_pmos w=0.8u l=0.4u  as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmbm1b VBPM VBPM RBM VDD sg13_hv_pmos w=0.8u l=0.4u  as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmbm1c VBPM VBPM RBM VDD sg13_hv_pmos w=0.8u l=0.4u  as=0.27p ad=0.27p ps=2.28u pd=2.28u
xmbm2 BM2  VBPM RBM VDD sg13_hv_pmos w=0.8u l=0.4u  as=0.27p ad=0.27p ps=2.28u pd=2.28u
xsbm  VBPM RLO  BM2 VDD sg13_hv_pmos w=4u  l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbm  RBM  VSS  VDD VDD sg13_hv_pmos w=19u l=1u as=6.46p ad=6.46p ps=39.68u pd=39.68u
xmsm1 VBPM NSD  VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.04p ps=24.68u pd=12.34u
xmsm2 SM2  NSD  VSS VSS sg13_hv_nmos w=36u l=4u ng=6 as=8.16p ad=6.12p ps=49.36u pd=37.02u
xssm  VBPM RHI  SM2 VSS sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* X must sit a little below where M7's cascode leaves saturation, which is
* VBPM plus that cascode's Vt. A weak-inversion follower of the same length
* in its own well lifts VBPM by slightly less than one Vt.
xmxs  PX   VBP  VDD VDD sg13_hv_pmos w=10u l=5u   as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmxc  VXREF VBPC PX VDD sg13_hv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmxf  VSS  VBPM VXREF VXREF sg13_hv_pmos w=80u l=0.4u ng=4 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* ------------------------------------------------------------------------------
* VBNS
* ------------------------------------------------------------------------------
* The sink legs run at 25 uA a unit in both ranges. A long 5/5 diode sits
* near 1.3 V at every corner, which leaves the sinks about 0.5 V.
xmps2 PS   VBP  VDD VDD sg13_hv_pmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpsc VBNS VBPC PS  VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmbns VBNS VBNS VSS VSS sg13_hv_nmos w=5u  l=5u   as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* VBNC, high range
* ------------------------------------------------------------------------------
* A diode at about three times the current density of M1 sets VBNC, so IN
* sits one cascode Vgs lower with M1 saturated at full scale.
xmpb  PB   VBP  VDD VDD sg13_hv_pmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpbc VBNH VBPC PB  VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmbn1 VBNH VBNH VSS VSS sg13_hv_nmos w=2.6u l=5u  as=0.88p ad=0.88p ps=5.88u  pd=5.88u
xsbh  VBNH RHI  VBNC VSS sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBNC is MC1's gate in the high range, where it must be an AC ground: behind
* the diode and xsbh alone it follows IN through MC1's Cgs, and the input loop
* with a 10 pF photodiode kept 33 deg of margin at tt. About 1 pF on VBNH,
* which xsbh joins to VBNC in the high range only, gives 51 deg and leaves the
* low range's replica loop unloaded (design notes, section 38).
xcvbn VSS  VBNH VSS VSS sg13_hv_nmos w=20u l=11u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* ------------------------------------------------------------------------------
* VBB and VBNC, low range
* ------------------------------------------------------------------------------
* VBB biases the booster's load in the core. It hangs on the start-up diode
* NSD, not on VBP, whose settling after a wake is set by its gate load.
xbbn  VBB  NSD  BBS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.04p ps=24.68u pd=12.34u
xbbs  BBS  RLO  VSS VSS sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbbd  VBB  VBB  VDD VDD sg13_hv_pmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Replica of the booster MB and one MC1 unit. MBR runs at MB's density, so
* INR sits where the booster holds IN, and VBNC = INR + Vgs(MC1R) puts D3 at
* IN's level too. MC1R's drain sits near X, as MC3's does, and the 10/10
* gate holds the replica's own loop.
xrbl  VBNR VBB  VDD VDD sg13_hv_pmos w=12u l=1u   as=4.08p ad=4.08p ps=24.68u pd=24.68u
xrb   VBNR INR  VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2 as=5.44p ad=3.04p ps=32.68u pd=16.38u
xrc   DRR  VBNR INR VSS sg13_hv_nmos w=47u l=0.6u ng=8 as=10.69p ad=8.93p ps=62.39u pd=50.04u
xrcd  DRR  DRR  VDD VDD sg13_hv_pmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrci  INR  NSD  VSS VSS sg13_hv_nmos w=6u  l=4u   as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrcc  VSS  VBNR VSS VSS sg13_hv_nmos w=10u l=10u  as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsbr  VBNR RLO  VBNC VSS sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* VBN
* ------------------------------------------------------------------------------
* Cascoded diode, the same unit and cascode as the sink legs on OUT
xmpn  PN   VBP  VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpnc VBN  VBPC PN  VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmnrc VBN  VBNS NR  VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmnr  NR   VBN  VSS VSS sg13_hv_nmos w=24u l=8u   ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* ------------------------------------------------------------------------------
* VBA
* ------------------------------------------------------------------------------
* One unit into 5/8 gives the 40 uA density of an 8/8 sink, and the low range
* adds 15/8 for the 10 uA density.
xmpa  PA   VBP  VDD VDD sg13_hv_pmos w=10u l=1u   as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpac VBA  VBPC PA  VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmba1 VBA  VBA  VSS VSS sg13_hv_nmos w=5u  l=8u   as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
* 15/8 is three units of 5/8, drawn interdigitated with xmba1.
xmba2  BA2 VBA  VSS VSS sg13_hv_nmos w=5u  l=8u   as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xmba2b BA2 VBA  VSS VSS sg13_hv_nmos w=5u  l=8u   as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xmba2c BA2 VBA  VSS VSS sg13_hv_nmos w=5u  l=8u   as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xsba  VBA  RLO  BA2 VSS sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Wake kick
* ------------------------------------------------------------------------------
* For about 40 ns after EN rises, extra current pulls VBP down and VBN up,
* because 25 uA alone slews their unit gates in over 150 ns. The diodes take
* over as the kick fades. The kick also lifts NSD, so VBPC comes down with VBP
* and the IREF diode's cascode conducts early: a late VBPC let the reference
* drive VBP 0.1 V past its level, and the high range's units were still 2%
* off 255 ns after EN. The length of xkdn and the capacitance of KDB, its
* drawn wiring included (about 70 fF), set the kick's width, which the high
* range's VBN needs within a few ns. Retune xkdn after a change near KDB.
xkdn  KDB  ENL VSS VSS sg13_hv_nmos w=0.5u l=11u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkdp  KDB  ENL VDD VDD sg13_hv_pmos w=2u   l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkdc  VSS  KDB VSS VSS sg13_hv_nmos w=6u   l=6u   as=2.04p ad=2.04p ps=12.68u pd=12.68u
xkbp1 KICKB ENL VDD VDD sg13_hv_pmos w=1u  l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkbp2 KICKB KDB VDD VDD sg13_hv_pmos w=1u  l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkbn1 KICKB ENL KN  VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkbn2 KN    KDB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkip  KICK KICKB VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkin  KICK KICKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkvbp VBP  KICK  VSS VSS sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkvbn VBN  KICKB VDD VDD sg13_hv_pmos w=2.5u l=6u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xknsd NSD  KICKB VDD VDD sg13_hv_pmos w=2u   l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
xcbp  VBP  ENL VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbpc VBPC ENL VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbpm VBPM ENL VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcxr  VXREF ENL VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcnsd NSD  ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbn  VBN  ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbnc VBNC ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbnr VBNR ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbnh VBNR RHI VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcinr INR  ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbb1 VBB  ENL VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbb2 VBB  RLO VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbns VBNS ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcba  VBA  ENB VSS VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends camsi_bias
