* ==============================================================================
* camsi_core.spice    Clock-feedthrough cancellation memory cell
* ==============================================================================
* Memory pair M1/M3, double M5 and mirror M6/M7 follow the cell of the thesis
* Clock-Feedthrough Cancellation Technique for Current-Mode T/H Circuits,
* section 3.2.4. Finger counts and junction areas are those of the drawn
* layout (layout/camsi_core.py).

.subckt camsi_core VDD VSS IN OUT X PHI PHIB VBP VBPC VBPM VBN VBNC VBNS VBB RHI RHIB ENB

* ------------------------------------------------------------------------------
* Memory devices
* ------------------------------------------------------------------------------
* Unit 14/5. M1 and M3 are two units and M5 four, so that the three share
* one common centroid. 140 um^2 a device keeps the memory share of offset
* near 0.7% of 25 uA, W/L 2.8 a unit keeps Vgs under 1.5 V at 200 uA, which
* leaves the switches their overdrive on the slow corner, and the eight
* units on G1 leave acquisition under 90 ns there.
xm1a  IN  G1 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm1b  IN  G1 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm3a  D3  G3 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm3b  D3  G3 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5a  D5  G5 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5b  D5  G5 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5c  D5  G5 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5d  D5  G5 VSS VSS sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* Cascodes. MC3 and MC5 are one 40/0.45 unit per memory unit. MC1's gate is
* GB, which the booster drives in the low range; its 47/0.6 units keep the
* size that centres the held error's tilt over the corners in the high range,
* where GB rests on VBNC (design notes, section 30), and camsi_bias copies one
* of them in the replica that sets VBNC, so GB rests near VBNC in the low
* range too (design notes, section 37).
xmc1a H   GB   IN VSS sg13_hv_nmos w=47u l=0.6u ng=8 as=10.69p ad=8.93p ps=62.39u pd=50.04u
xmc1b H   GB   IN VSS sg13_hv_nmos w=47u l=0.6u ng=8 as=10.69p ad=8.93p ps=62.39u pd=50.04u
xmc3a X   VBNC D3 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc3b X   VBNC D3 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc5a D6  VBNC D5 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc5b D6  VBNC D5 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc5c D6  VBNC D5 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc5d D6  VBNC D5 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* ------------------------------------------------------------------------------
* Sampling switches and dummies
* ------------------------------------------------------------------------------
* M2 and M4 identical. 1/0.45 keeps the channel charge small: the share of
* it that reaches G5 grows with G5's capacitance, so a 4 um switch left 2%
* of I uncancelled. Ron near 2 kohm against 0.9 pF of G5 still settles in
* 15 ns.
xm2   G1  PHI  G3 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4   G1  PHI  G5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Half-width dummies take back half the channel charge, one clocked on each
* gate so that G3 and G5 receive the same charge.
xmd3  G3  PHIB G3 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd5  G5  PHIB G5 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Tied-off copies double the switch junctions on G5 and inject nothing
xm4x  G1  VSS  G5 VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd5x G5  VSS  G5 VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold-phase load on G1. In hold G1 keeps only M1's gate, which halves the
* damping of the input loop with the photodiode on IN, so 0.5 pF joins G1
* while PHIB is high and leaves before the next track.
xmgh  G1  PHIB GH  VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcgh  VSS GH   VSS VSS sg13_hv_nmos w=10u l=11u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* PMOS mirror M6/M7
* ------------------------------------------------------------------------------
* Units 125/2.5, two a side, interdigitated about a common centre. Vsd(sat)
* 0.45 V at 400 uA leaves room for the cascode below X. In the low range
* they run near weak inversion, where gm/I is highest, so each unit has a
* PMOS in deep triode (gate on VSS, about 400 ohm) in its source. It drops
* 80 mV at full scale and divides the mirror's Vt mismatch by about 1.4,
* and its own mismatch is small because its overdrive is the whole supply.
xm6a  S6  D6  R6A VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr6a  R6A VSS VDD VDD sg13_hv_pmos w=38u l=1u ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xm6b  S6  D6  R6B VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr6b  R6B VSS VDD VDD sg13_hv_pmos w=38u l=1u ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xm7a  S7  D6  R7A VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr7a  R7A VSS VDD VDD sg13_hv_pmos w=38u l=1u ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xm7b  S7  D6  R7B VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr7b  R7B VSS VDD VDD sg13_hv_pmos w=38u l=1u ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u

* Wide cascodes on their own bias VBPM, near 0.2 V of Vdsat at 400 uA
xmc6  D6  VBPM S6 VDD sg13_hv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u
xmc7  X   VBPM S7 VDD sg13_hv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u

* ------------------------------------------------------------------------------
* Input legs into G1
* ------------------------------------------------------------------------------
* Unit 40/4 at 25 uA: Vsd(sat) 0.45 V and 160 um^2 for 0.2% matching. Unit 1
* always runs, units 2 to 4 join in the high range through their cascode gates.
* Their gates leave VBP in the low range, because 640 um^2 of leg gates
* against the 25 uA diode set VBP's settling after a wake.
xmpi1 PI1 VBP  VDD VDD sg13_hv_pmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpi2 PI2 VBP2 VDD VDD sg13_hv_pmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpi3 PI3 VBP2 VDD VDD sg13_hv_pmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpi4 PI4 VBP2 VDD VDD sg13_hv_pmos w=40u l=4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc1 H   VBPC PI1 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc2 H   PGH  PI2 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc3 H   PGH  PI3 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc4 H   PGH  PI4 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* PGH follows VBPC in the high range and VDD in the low range
xtpn  VBPC RHI  PGH VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpp  VBPC RHIB PGH VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtpu  VDD  RHI  PGH VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Output sink legs on OUT
* ------------------------------------------------------------------------------
* Unit 24/8 at 25 uA: 192 um^2 for 0.25% matching, Vds(sat) near 0.45 V.
* Units 2 to 4 leave VBN in the low range, as the legs leave VBP.
xmns1 NS1 VBN  VSS VSS sg13_hv_nmos w=24u l=8u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmns2 NS2 VBN2 VSS VSS sg13_hv_nmos w=24u l=8u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmns3 NS3 VBN2 VSS VSS sg13_hv_nmos w=24u l=8u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmns4 NS4 VBN2 VSS VSS sg13_hv_nmos w=24u l=8u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmnc1 OUT VBNS NS1 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmnc2 OUT NGH  NS2 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmnc3 OUT NGH  NS3 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmnc4 OUT NGH  NS4 VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* VBP2 and VBN2 carry the bias in the high range only
xbp2  VBP2 RHIB VBP  VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbp2u VBP2 RHI  VDD  VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2  VBN2 RHI  VBN  VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn2d VBN2 RHIB VSS  VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NGH follows VBNS in the high range and VSS in the low range
xtnn  VBNS RHI  NGH VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnp  VBNS RHIB NGH VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtnd  NGH  RHIB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Memory-gate follower
* ------------------------------------------------------------------------------
* In the low range MF drives G1 from H, so the charge that G3 and G5 share
* with G1 at each track start is put back through 1/gm of MF, not by the
* loop. C_H sets the loop's crossover, gm1/C_H, and R_Z puts a zero near the
* photodiode's pole, which keeps 10 pF stable. In the high range G1 sits too
* high for MF's Vgs under the legs, so H joins G1 and MF has no Vgs.
xmf   VDD  H    G1   VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xmfs  FS   VBN  VSS  VSS sg13_hv_nmos w=24u l=2u  ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmfe  G1   RHIB FS   VSS sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Compensation, 0.55 pF behind a few kohm. The loop's delay from dark to
* full scale scales with C_H/gm1 and sets the low range's HD2, so C_H is as
* small as the booster's pole allows. The 0.2 pF straight on H limits the
* loop gain above the zero, which rang at 85 C with a small photodiode.
xrz   CT   RHI  H    VDD sg13_hv_pmos w=2u  l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xch   VSS  CT   VSS  VSS sg13_hv_nmos w=20u l=6u  as=6.8p ad=6.8p ps=40.68u pd=40.68u
xctd  CT   RHI  VSS  VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchp  HP   H    HP   VSS sg13_hv_nmos w=10u l=5u  as=3.4p ad=3.4p ps=20.68u pd=20.68u
xchps HP   RHIB VSS  VSS sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* H joins G1 in the high range and in power-down
xbhn  H    RHI  G1   VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xbhp  H    RHIB G1   VDD sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
xbhd  H    ENB  G1   VSS sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The bypass keeps M1 a diode that sinks the photocurrent while the legs are
* off, so IN never charges above VDD.
xmby  IN  ENB  G1  VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd6 D6  ENB  VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdx X   ENB  VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Input booster
* ------------------------------------------------------------------------------
* In the low range MB drives MC1's gate from IN, so the photodiode sees
* gm(MC1) times 1 + A, about 7.7, and its pole moves out past the loop's
* crossover. MB sets IN at its own Vgs; its replica in camsi_bias sets VBNC
* at the same density, so D3 follows IN over the corners. The gain is held
* near 6.7 by RL, to VBNC, so the booster's pole stays near 60 MHz. In the
* high range IN must sit above M1's Vdsat at 200 uA, so the booster is off
* there and GB joins VBNC.
xmb   GBD  IN   VSS  VSS sg13_hv_nmos w=64u l=0.45u ng=8 as=13.52p ad=10.64p ps=84.88u pd=66.66u
xmbs  GB   RHIB GBD  VSS sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbl  GB   VBB  VDD  VDD sg13_hv_pmos w=48u l=1u ng=4 as=10.2p ad=7.6p ps=60.6u pd=40.8u
xrl   GB   RHIB VBNC VSS sg13_hv_nmos w=1.6u l=0.5u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xgbh  GB   RHI  VBNC VSS sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgbd  GB   ENB  VSS  VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends camsi_core
