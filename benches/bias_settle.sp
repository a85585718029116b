bias_settle: leg and sink unit currents 255 ns after EN against their settled values
* ==============================================================================
* bias_settle.sp    Unit currents of camsi_bias after a wake
* ==============================================================================

.include ../ip/camsi_bias.spice
.include parts/reference.spice

.param vdd=3.3 range_hi=0
.param ibias='25u + 75u*range_hi'
.param ten=300.5n

* Levels of the core's and camsi_out's nodes at tt with a photocurrent of I/2,
* low range / high range, from a transient of the whole circuit (ip/camsi.spice,
* schematic) 2.9 us after EN rises
.param vh='1.80 - 0.47*range_hi'
.param vout='1.08 + 0.07*range_hi'
.param vg1='0.97 + 0.36*range_hi'
.param vx='2.68 - 0.47*range_hi'
.param vamp='2.42 - 0.29*range_hi'

* ------------------------------------------------------------------------------
* Supplies, range and enable
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}
vrefs VRS  0 3.3
vrhi  RHI  0 {vdd*range_hi}
vrhib RHIB 0 {vdd*(1 - range_hi)}

* EN rises with a 1 ns edge through 50 ohm at ten, after 300 ns of power-down
ven   ENS  0 pwl(0 0 300n 0 301n {vdd})
ren   ENS  EN  50

* ENB from a copy of camsi_wake's enable chain
xpei  ENI  EN  VDD VDD sg13_hv_pmos w=1.25u l=0.4u  as=0.425p ad=0.425p ps=3.18u pd=3.18u
xnei  ENI  EN  0   0   sg13_hv_nmos w=0.5u  l=0.45u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xpep  ENP  ENI VDD VDD sg13_hv_pmos w=2.5u  l=0.4u  as=0.85p  ad=0.85p  ps=5.68u pd=5.68u
xnep  ENP  ENI 0   0   sg13_hv_nmos w=1u    l=0.45u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xped  ENB  ENP VDD VDD sg13_hv_pmos w=5u    l=0.4u  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
xned  ENB  ENP 0   0   sg13_hv_nmos w=2u    l=0.45u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* IREF from the system's reference, switched by EN
xref  IREF ENS VRS reference

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------
xdut  VDD 0 IREF ENB RHI VBP VBPC VBPM VBN VBNC VBNS VBA VXREF VBB camsi_bias

* ------------------------------------------------------------------------------
* Input legs of the core
* ------------------------------------------------------------------------------
* Unit 1 is the measured leg. Every leg drain sits at H's level.
vhs   HS   0 {vh}
xmpi1 PI1  VBP  VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc1 H1   VBPC PI1 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
vleg  H1   HS   0
xmpi2 PI2  VBP2 VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpi3 PI3  VBP2 VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpi4 PI4  VBP2 VDD VDD sg13_hv_pmos w=40u l=4u   ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc2 HS   PGH  PI2 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc3 HS   PGH  PI3 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xmpc4 HS   PGH  PI4 VDD sg13_hv_pmos w=40u l=0.4u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* Range selectors of VBP2 and PGH
xbp2  VBP2 RHIB VBP  VDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbp2u VBP2 RHI  VDD  VDD sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpp  VBPC RHIB PGH  VDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtpu  VDD  RHI  PGH  VDD sg13_hv_pmos w=2u l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpn  VBPC RHI  PGH  0   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Output sinks of the core and the follower's sink
* ------------------------------------------------------------------------------
* Unit 1 is the measured sink. Every sink drain sits at OUT's level.
vouts OUTS 0 {vout}
xmns1 NS1  VBN  0   0   sg13_hv_nmos w=24u l=8u    ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmnc1 OUT1 VBNS NS1 0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u
vsink OUTS OUT1 0
xmns2 NS2  VBN2 0   0   sg13_hv_nmos w=24u l=8u    ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmns3 NS3  VBN2 0   0   sg13_hv_nmos w=24u l=8u    ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmns4 NS4  VBN2 0   0   sg13_hv_nmos w=24u l=8u    ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmnc2 OUTS NGH  NS2 0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u
xmnc3 OUTS NGH  NS3 0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u
xmnc4 OUTS NGH  NS4 0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u

* Range selectors of VBN2 and NGH
xbn2  VBN2 RHI  VBN  0   sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn2d VBN2 RHIB 0    0   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnp  VBNS RHIB NGH  VDD sg13_hv_pmos w=4u l=0.4u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtnn  VBNS RHI  NGH  0   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnd  NGH  RHIB 0    0   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Follower's sink, which joins G1 in the low range
vg1   G1S  0 {vg1}
xmfs  FS   VBN  0   0   sg13_hv_nmos w=24u l=2u    ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xmfe  G1S  RHIB FS  0   sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Memory cascodes, mirror cascodes and MC1 of the core
* ------------------------------------------------------------------------------
* A diode of two memory units at I + I/2 drives copies of M1, M3 and M5, so
* each cascode carries its own current and its source sits where it does in
* the core. M5's current runs up through the mirror diode M6, whose cascode
* loads VBPM, and M7 feeds X, which sits at its level.
vxs   X    0 {vx}
ig    VDD  G   {1.5*ibias}
xg1   G    G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xg2   G    G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm1a  IN   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm1b  IN   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm3a  D3   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm3b  D3   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5a  D5   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5b  D5   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5c  D5   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xm5d  D5   G   0   0   sg13_hv_nmos w=14u l=5u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

xmc1a HS   GB   IN  0   sg13_hv_nmos w=47u l=0.6u  ng=8 as=10.69p ad=8.93p ps=62.39u pd=50.04u
xmc1b HS   GB   IN  0   sg13_hv_nmos w=47u l=0.6u  ng=8 as=10.69p ad=8.93p ps=62.39u pd=50.04u
xmc3a X    VBNC D3  0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p  ad=7.6p  ps=62.12u pd=41.52u
xmc3b X    VBNC D3  0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p  ad=7.6p  ps=62.12u pd=41.52u
xmc5a D6   VBNC D5  0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p  ad=7.6p  ps=62.12u pd=41.52u
xmc5b D6   VBNC D5  0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p  ad=7.6p  ps=62.12u pd=41.52u
xmc5c D6   VBNC D5  0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p  ad=7.6p  ps=62.12u pd=41.52u
xmc5d D6   VBNC D5  0   sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p  ad=7.6p  ps=62.12u pd=41.52u
xmpd6 D6   ENB  0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmc6  D6   VBPM S6  VDD sg13_hv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u
xmc7  X    VBPM S7  VDD sg13_hv_pmos w=160u l=0.4u ng=8 as=36.4p ad=30.4p ps=203.6u pd=163.0u
xm6a  S6   D6   R6A VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xm6b  S6   D6   R6B VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xm7a  S7   D6   R7A VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xm7b  S7   D6   R7B VDD sg13_hv_pmos w=125u l=2.5u ng=5 as=27.5p ad=27.5p ps=152.2u pd=152.2u
xr6a  R6A  0    VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xr6b  R6B  0    VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xr7a  R7A  0    VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u
xr7b  R7B  0    VDD VDD sg13_hv_pmos w=38u  l=1u   ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u

* ------------------------------------------------------------------------------
* Booster gate of the core
* ------------------------------------------------------------------------------
* GB joins VBNC through xgbh in the high range and through RL in the low
* range. MBL's drain follows VBNC, where the booster holds GB.
xgbh  GB   RHI  VBNC 0   sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrl   GB   RHIB VBNC 0   sg13_hv_nmos w=1.6u l=0.5u  as=0.54p ad=0.54p ps=3.88u pd=3.88u
xgbd  GB   ENB  0    0   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
egbl  GBL  0    VBNC 0   1
xmbl  GBL  VBB  VDD  VDD sg13_hv_pmos w=48u l=1u ng=4 as=10.2p ad=7.6p ps=60.6u pd=40.8u

* ------------------------------------------------------------------------------
* Input pair and tail of camsi_out
* ------------------------------------------------------------------------------
vamp  AMP  0 {vamp}
xtail TAIL VBA   0    0   sg13_hv_nmos w=8u  l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsns  AMP  X     TAIL 0   sg13_hv_nmos w=10u l=1u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
xxrf  AMP  VXREF TAIL 0   sg13_hv_nmos w=10u l=1u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Other ENB gates of the core and camsi_out
* ------------------------------------------------------------------------------
xeby  0    ENB  0   0   sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xepx  0    ENB  0   0   sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xehd  0    ENB  0   0   sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeol  VDD  ENB  VDD VDD sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeor  VDD  ENB  VDD VDD sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeip  VDD  ENB  VDD VDD sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xein  0    ENB  0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xec1  0    ENB  0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xec2  0    ENB  0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xec3  0    ENB  0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xec4  0    ENB  0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Wiring of the core's nets
* ------------------------------------------------------------------------------
* Each is the sum of that net's capacitors in build/extracted/camsi_core.spice.
* camsi_out is not drawn yet, so VBA and VXREF carry no wiring here.
cvbp   VBP  0 22.6f
cvbp2  VBP2 0 68.8f
cvbpc  VBPC 0 45.9f
cpgh   PGH  0 60.3f
cvbpm  VBPM 0 26.6f
cvbn   VBN  0 58.3f
cvbn2  VBN2 0 84.4f
cvbns  VBNS 0 53.6f
cngh   NGH  0 56.5f
cvbnc  VBNC 0 47.3f
cgb    GB   0 46.8f
cvbb   VBB  0 8.6f
cenb   ENB  0 7.0f
cd6    D6   0 247f

* ------------------------------------------------------------------------------
* Unit currents at the end of the track and settled
* ------------------------------------------------------------------------------
* The track that closes 255 ns after EN is read at that instant. The settled
* value is the mean over 4.5 to 5 us after EN, long after the bias has
* stopped moving. Each measure is removed before it runs, so a failed one
* voids the run.
.control
save i(vleg) i(vsink)
tran 0.5n 5.4u 0 1n
let t_end = 300.5n + 255n
let t_from = 300.5n + 4.5u
let t_to = 300.5n + 5u
unlet leg_end leg_settled sink_end sink_settled
meas tran leg_end find i(vleg) at=$&t_end
meas tran leg_settled avg i(vleg) from=$&t_from to=$&t_to
meas tran sink_end find i(vsink) at=$&t_end
meas tran sink_settled avg i(vsink) from=$&t_from to=$&t_to
let leg_error_pct = 100*abs(leg_end/leg_settled - 1)
let sink_error_pct = 100*abs(sink_end/sink_settled - 1)
let settle_error_pct = max(leg_error_pct, sink_error_pct)
let leg_ua = 1e6*leg_settled
let sink_ua = 1e6*sink_settled
print leg_ua sink_ua leg_error_pct sink_error_pct
print settle_error_pct
.endc

.end
