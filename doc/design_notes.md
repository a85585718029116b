# CAMSI design notes

Each entry is a failure met while designing, with its cause and fix. Runs
named `sim` are `signoff sim signoff/camsi.toml BENCH --corner C`. Entries
1 to 10 come from the first landing, whose figures are all from the
schematic and whose sign-off run is the first `signoff run
signoff/camsi.toml` of 2026-12-24. Entries 11 on come from the landing that
drew the core. Its sign-off run is `make check` of 2026-12-24 with the core
extracted (called the extracted sign-off run below), and runs on copies of
the tree under a scratch folder, which are not committed, are called
scratch runs. Each figure says which run made it.

## 1 Mirror in triode at full scale

The first mirror (M6/M7 120/2) carried 400 uA at the high range's full scale
with only 0.53 V across M6, inside its triode region. M7 sits 6 mV lower than
M6, and the held output read 0.6% low. M6/M7 became 200/2 with a narrower
cascode (60/0.4), and VBPC is now set per range (VDD - 1.45 V low, VDD - 1.7 V
high). The error at full scale fell to 0.24% in a scratch DC deck of the
core and bias at tt, with X held by an ideal source (not committed).

## 2 Cascode drains of M3 and M5

With M1's cascode the same size as the others, D3 and D5 sat up to 30 mV below
IN at full scale, because M1's cascode carries only the leg current. M1's
cascode is now two thirds as wide, which centres the shift over the range.

## 3 Charge split between G3 and G5

The figures of this entry come from scratch transient decks of the core and
bias at tt, with ideal non-overlapping clocks and X held by an ideal source
(not committed). With 4/0.45 switches and 2 um dummies, G3 moved by -1.2 mV and G5 by -2.0 mV
when the switches opened, where the cell needs G5 to move half as far as G3.
The share of channel charge that reaches the held gate grows with that gate's
capacitance (0.54 of it on G3, 0.63 on G5 at a 1 ns PHI fall), so equal
switches do not inject equal charge. The dummies take their charge from the
held gate alone, so they cancel in the cell but cannot correct the split. The
held step was -2.2% of I in the low range. The switches are now 1/0.45 and
the dummies 0.5/0.45, which leaves -0.15% (low range) and -0.03% (high range)
at a 1 ns fall. A 3 ns fall doubles the residue, so the PHI fall must stay
near 1 ns (the clock driver gives 1.0 ns at tt).

## 4 Operating point in power-down

The first whole-circuit transient (`sim` typ, tt) failed in its operating point. Two causes
were found. The clock driver's latch needs ngspice's `noopiter`, and the
nodes between two off transistors (leg and sink stacks in power-down) have no
conduction that ngspice can solve for. The sign-off options now carry
`noopiter rshunt=1e12`. The 1 Tohm shunts stand in for junction leakage and
add about 3 pA a node, well below the power-down figure.

## 5 Bench reference on the IP supply

The first `sim` pd run (tt, 85 C) read 25 uA. The bench's reference sink drew its own 25 uA
from the IP's VDD. The reference now has a supply of its own in every bench.

## 6 Held offset

The first cut gave an offset sigma of 1.75% (`sim` offset, 30 samples, tt,
low range) against 1.5%. Runs on copies of the tree with mismatch on one
group at a time (mm_ok=0 on every other device) gave the shares:
memory devices 1.04%, mirror 1.13%, legs against sinks 0.97%. The mirror's
share is three times its own mismatch because it carries 3I at half scale,
and it runs near weak inversion in the low range because its size is set by
400 uA in the high range. The attempts are recorded below.

Attempts 1 and 2 ran as `sim` on copies of the tree (offset at tt with 30
samples, acquisition and wake at slow_cold in the low range). Attempt 0 and
2b are the committed circuit, 2b in the sign-off run.

| Attempt | Change                                                      | Offset sigma | Acquisition, slow_cold | Wake, slow_cold |
|---------|-------------------------------------------------------------|--------------|------------------------|-----------------|
| 0       | first cut                                                   | 1.75%        | 83.6 ns                | 374.5 ns        |
| 1       | memory 30/5.5, mirror 250/2.5, legs 30/3, sinks 18/6        | 1.37%        | 100.9 ns               | not run         |
| 2       | memory kept 28/5, mirror 250/2.5, legs 40/4, sinks 24/8     | 1.35%        | 90.5 ns                | 504.5 ns        |
| 2b      | as 2, bias-only sources 10/1 and a wake kick                 | 1.40% (sign-off run) | 89.2 ns        | 434.5 ns        |

Attempt 1 missed the acquisition limit, because the memory units load G1 and
the mirror loads D6. Attempt 2 left the memory units alone and moved the
area into the legs, sinks and mirror, which cost wake time instead. The
larger unit gates on VBP and VBN slewed at 25 uA for over 150 ns. Attempt 2b
made the PMOS sources that only set bias voltages small (10/1) and added a
60 ns kick that pulls VBP down and VBN up after EN rises. The offset of 1.40%
leaves little margin, and the four-slice core of the architecture remains
the way to a larger one.

## 7 Input loop in hold

The stability bench measures the input loop with CLK high and with CLK low.
In hold G1 keeps only M1's gate, and at full scale in the low range the
phase margin was 44.7 degrees at tt (`sim` stb). A 0.5 pF MOS capacitor now joins G1
through a switch on PHIB, so only the hold phase sees it. The worst input
margin is 59.9 degrees (fast_hot, low range, sign-off run) and acquisition
did not move (`sim` acq at slow_cold, 89.2 ns).

## 8 Cascode saturation at the corners

typ prints Vds - Vdsat of every cascode at dark and full scale. The sign-off
run shows M6's and M7's cascodes below saturation at fast_hot (down to
-0.22 V at the high range's full scale), the sink cascode at -0.13 V there,
and M7's cascode at -0.04 V at tt in the high range. Every row still holds at
fast_hot, the worst being held_error at -0.44%. VBPC and VBNC must track the
fast corner better. The repair is entry 11.

## 9 Power-down current

The power-down stretch row reads 301 to 369 nA at 85 C. Most of it is the
weak PMOS that holds IREF at VDD while the reference's 10 Mohm shunt draws
0.33 uA from it. A current-limited pull-up would meet 100 nA at the cost of
a pin that sits well below VDD. The repair is entry 12.

## 10 Run time

The sign-off run took 30.4 CPU-minutes and 4.7 minutes on 8 cores
(2026-12-24). With the planted fault, which reruns the acquisition row, the
whole of .ci/run took 5.7 minutes on a clean clone. The THD deck (18.3 us) takes about 137 s a corner, and the
offset row's 30 samples take 13 to 18 s each.
