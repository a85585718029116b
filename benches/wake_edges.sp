wake_edges: ENB, RHI and RHIB edges of camsi_wake into the gates they drive
* ==============================================================================
* wake_edges.sp    Rail-to-rail edges of camsi_wake into its whole-circuit load
* ==============================================================================

.include ../ip/camsi_wake.spice

.param vdd=3.3
.param vmemory=1.2 vbias_n=1.4 vbias_p='vdd - 1.4'

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd   VDD  0 {vdd}

* EN rises at 50 ns and falls at 150 ns, RANGE rises at 250 ns and falls at
* 350 ns, each through 50 ohm with 1 ns edges.
ven   ENS  0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0)
vrng  RNGS 0 pwl(0 0 250n 0 251n {vdd} 350n {vdd} 351n 0)
ren   ENS  EN    50
rrng  RNGS RANGE 50

xwake VDD 0 EN RANGE ENB RHI RHIB camsi_wake

* ------------------------------------------------------------------------------
* Channel levels of the driven gates
* ------------------------------------------------------------------------------
* Each copy has its drain and source on the level its channel sits at in the
* whole circuit (transient of ip/camsi.spice at tt, both ranges): memory
* gates G1 and H near 1.2 V, the NMOS bias nets 1.0 to 1.7 V, the PMOS bias
* nets, IREF and the amplifier's loads 1.6 to 2.2 V. Clamps and inverters sit
* on their rail.
vmem  MEM  0 {vmemory}
vbn   BN   0 {vbias_n}
vbp   BP   0 {vbias_p}

* ------------------------------------------------------------------------------
* ENB load
* ------------------------------------------------------------------------------
* camsi_core: input bypass, H to G1 hold-down, clamps of D6, X and GB
xmby  MEM ENB MEM 0   sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbhd  MEM ENB MEM 0   sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmpd6 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmpdx 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xgbd  0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* camsi_bias: local inverter, IREF switch and clamp, bias-net clamps
xien  VDD ENB VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xienn 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xtrp  BP  ENB BP  VDD sg13_hv_pmos w=8u  l=0.4u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpin  0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcnsd 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcbn  0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcbnc 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcbnr 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcinr 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcbns 0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcba  0   ENB 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* camsi_out: load links, local inverter, amplifier clamps
xlinkl BP  ENB BP  VDD sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlinkr BP  ENB BP  VDD sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp  VDD ENB VDD VDD sg13_hv_pmos w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn  0   ENB 0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclrl  0   ENB 0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclrr  0   ENB 0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclrt  0   ENB 0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclrm  0   ENB 0   0   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* RHI load
* ------------------------------------------------------------------------------
* camsi_core: H to G1 switch, compensation and booster selectors, range legs
xbhn  MEM RHI MEM 0   sg13_hv_nmos w=30u l=0.45u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
xrz   MEM RHI MEM VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xctd  0   RHI 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xgbh  BN  RHI BN  0   sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xtpn  BP  RHI BP  0   sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xtnn  BN  RHI BN  0   sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbn2  BN  RHI BN  0   sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xtpu  VDD RHI VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbp2u VDD RHI VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* camsi_bias: local inverter, VBPM and VBNC selectors, VBNR clamp
xirp  VDD RHI VDD VDD sg13_hv_pmos w=2u  l=0.4u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xirn  0   RHI 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xssm  BP  RHI BP  0   sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsbh  BN  RHI BN  0   sg13_hv_nmos w=4u  l=0.45u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xcbnh 0   RHI 0   0   sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* RHIB load
* ------------------------------------------------------------------------------
* camsi_core only: H to G1 switch, follower sink, booster, range legs
xbhp  MEM RHIB MEM VDD sg13_hv_pmos w=60u l=0.4u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u
xmfe  MEM RHIB MEM 0   sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xchps 0   RHIB 0   0   sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmbs  BN  RHIB BN  0   sg13_hv_nmos w=8u  l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrl   BN  RHIB BN  0   sg13_hv_nmos w=1.6u l=0.5u as=0.54p ad=0.54p ps=3.88u  pd=3.88u
xtpp  BP  RHIB BP  VDD sg13_hv_pmos w=4u  l=0.4u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xtnp  BN  RHIB BN  VDD sg13_hv_pmos w=4u  l=0.4u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xbp2  BP  RHIB BP  VDD sg13_hv_pmos w=4u  l=0.4u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xtnd  0   RHIB 0   0   sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xbn2d 0   RHIB 0   0   sg13_hv_nmos w=2u  l=0.45u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
* Sums of each net's capacitors in the core's extracted layout
* (build/extracted/camsi_core.spice). RHI and RHIB run side by side through
* the core and switch in opposite directions, so their coupling stays a
* capacitor between them.
cenb      ENB  0    6.44f
crhi      RHI  0    36.4f
crhib     RHIB 0    37.0f
crhirhib  RHI  RHIB 31.5f
cenbrhi   ENB  RHI  0.42f
cenbrhib  ENB  RHIB 0.18f

* ------------------------------------------------------------------------------
* Worst edge from the input's midpoint to 5% of the supply from the far rail
* ------------------------------------------------------------------------------
* An output within 5% of the supply (165 mV at 3.3 V) of its rail leaves
* every switch it drives at least 0.5 V past its threshold, and only a small
* tail of the edge is left. Each edge ends at the last time step in its 100 ns
* window at which the output is still outside that band, so an output that
* never arrives reads about 100 ns, and one that does not move at all is set
* to 100 ns.
.control
save v(en) v(range) v(enb) v(rhi) v(rhib) v(vdd)
tran 10p 450n 0 20p
let supply = mean(v(vdd))
let vmid = 0.5*supply
let vlow = 0.05*supply
let vhigh = 0.95*supply
unlet t_en_rise t_en_fall t_range_rise t_range_fall
meas tran t_en_rise    when v(en)=$&vmid    rise=1
meas tran t_en_fall    when v(en)=$&vmid    fall=1
meas tran t_range_rise when v(range)=$&vmid rise=1
meas tran t_range_fall when v(range)=$&vmid fall=1

let edges = vector(6)
let window = (time gt 50n)*(time lt 150n)
let edges[0] = vecmax(window*(v(enb) gt vlow)*time) - t_en_rise
let window = (time gt 150n)*(time lt 250n)
let edges[1] = vecmax(window*(v(enb) lt vhigh)*time) - t_en_fall
let window = (time gt 250n)*(time lt 350n)
let edges[2] = vecmax(window*(v(rhi) lt vhigh)*time) - t_range_rise
let edges[3] = vecmax(window*(v(rhib) gt vlow)*time) - t_range_rise
let window = (time gt 350n)*(time lt 450n)
let edges[4] = vecmax(window*(v(rhi) gt vlow)*time) - t_range_fall
let edges[5] = vecmax(window*(v(rhib) lt vhigh)*time) - t_range_fall
let edges = 1e9*edges
let edge = 0
while edge < 6
  if edges[edge] lt 0
    let edges[edge] = 100
  end
  let edge = edge + 1
end

let enb_fall_ns = edges[0]
let enb_rise_ns = edges[1]
let rhi_rise_ns = edges[2]
let rhib_fall_ns = edges[3]
let rhi_fall_ns = edges[4]
let rhib_rise_ns = edges[5]
let edge_ns = vecmax(edges)
print enb_fall_ns enb_rise_ns rhi_rise_ns rhib_fall_ns rhi_fall_ns rhib_rise_ns
print edge_ns
.endc

.end
