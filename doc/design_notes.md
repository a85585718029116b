# CAMSI design notes

Each entry is a failure met while designing, with its cause and fix. Runs
named `sim` are `signoff sim signoff/camsi.toml BENCH --corner C`. Entries
1 to 10 come from the first landing, whose figures are all from the
schematic and whose sign-off run is the first `signoff run
signoff/camsi.toml` of 2026-12-24. Entries 11 on come from the landing that
drew the core. Its sign-off run is `signoff run` on signoff/camsi_core.toml,
signoff/camsi.toml and signoff/camsi_schematic.toml, as `make check` runs
them, of 2026-12-24 with the core extracted (called the extracted sign-off
run below). Runs on copies of the tree under a scratch folder, which are not
committed, are called scratch runs. Each figure says which run made it.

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

The first landing's sign-off took 30.4 CPU-minutes and 4.7 minutes on 8
cores, and its .ci/run 5.7 minutes on a clean clone. With the core extracted
the decks carry about three times as many devices, and .ci/run on a clean
clone with an empty HOME took 12.5 minutes on 8 cores (2026-12-24), of which
the specification rows of signoff/camsi.toml took 8.9 minutes and the
planted acquisition fault, which rebuilds the GDS and reruns that row, 1.7
minutes. By core count alone a 2-core machine would need about 50 minutes,
inside the 120 minutes that CI allows but past the 30 minutes aimed for.

## 11 Mirror and sink cascodes at the corners

Entry 8 left M6's and M7's cascodes and the sink cascode below saturation at
fast_hot. VBPC came from one diode at a fixed current while the mirror runs
from 2I to 4I, VXREF came from a 46/2 diode whose Vsg follows Vt and falls to
about 0.8 V at ff and 85 C while M7 and its cascode need about 0.78 V of
Vdsat at 400 uA, and the sink cascode shared VBNC with the memory cascodes.
No single cascode gate voltage could fit both.

The mirror cascodes now have their own gate net VBPM, from a 2.4/0.4 diode at
I with 0.8/0.4 added in the high range, and are 160/0.4 wide. VXREF is VBPM
lifted by an 80/0.4 follower in weak inversion in its own well, so X sits a
little below VBPM plus the cascode's Vt, where M7's cascode would leave
saturation, and the margin of that cascode no longer depends on VBPM at all.
VBPC serves only units at 25 uA and is no longer switched. The sinks get VBNS
from a 5/5 diode, which sits near 1.3 V at every corner. The first cut of
this scheme left M1's cascode at 28 mV at fast_hot in the high range (`signoff
sim signoff/camsi_schematic.toml saturation` at tt, slow_cold, fast_hot and
ff, 85 C, 3.0 V). A wider high-range VBNC diode (2.6/5), a narrower low-range
one (8/5 in all), a narrower VBPM diode and a wider follower brought every
margin to 69 mV or more in the same run.

In the extracted sign-off run the cascode_saturation row reads 96 mV at worst
(M7 at ff, 85 C, 3.0 V, low range), and the held error lies between -0.155%
(slow_cold, high range) and +0.134%. The crossing ff, 85 C, 3.0 V, which read
-0.49% on the first landing, reads -0.164% on the schematic (`signoff sim
crossings/camsi_crossings.toml error --corner fast_hot_low`, before the mirror
degeneration of entry 14).

The sink stack and the pass device fix the compliance of OUT. From the
margins of the saturation row in the extracted sign-off run (that
configuration keeps every block on its schematic), with 50 mV kept on every
device, OUT may
lie between 0.85 V (ff, 85 C, high range) and 1.60 V (ff, 85 C, 3.0 V, high
range, full scale).

## 12 Power-down current

The weak PMOS that held IREF at VDD fed the reference's 10 Mohm shunt (entry
9), and against a system sink that stays on it would have drawn the whole
25 uA. IREF is now held at VSS by an NMOS while EN is low. The
powerdown_stretch row reads 3.3 to 16.9 nA at 85 C in the extracted sign-off
run, and wake_lo still reads 434.5 ns.

## 13 Finger count of the bias replicas

The first extraction of the drawn core read a held error of +1.43% in both
ranges (`sim` error at tt, core extracted), the same in percent of I at every
level. The schematic had just taken the layout's finger counts (ng=2 for the
leg and sink units), while the bias diodes that set their currents (xmpr,
xmpn, xmnr and their cascodes) were still single fingers. The narrower
fingers moved the units' Vt, and the sinks carried 98.85 uA against 100 uA
(operating point of the core bench, the same with the schematic and the
extracted netlist). The bias replicas and the core bench's diodes now carry
the same fingers and junction areas as the units they set. The core bench
went from +1.41% to -0.31% and the error bench to -0.167% at worst (`sim`
error at tt, slow_cold and fast_hot, core extracted).

## 14 Held offset, second round

The offset share of each matched group was measured on scratch copies of
the schematic with this landing's bias and split memory units, before the
bias replicas took the units' fingers (entry 13) and before the mirror
degeneration below. Setting mm_ok=0 on every device outside a
group changes which random draws the group's devices receive, so those
sigmas did not add up (root-sum-square 1.06% against 1.45% with every device
mismatched). The shares below instead take each device's own draws of the
30 sign-off samples (delvto, factuo, w and l, read back from ngspice), rerun
each group alone with them, and fit the offset as a linear function of the
draws, which gives the sigma expected from the kit's mismatch constants.

| Group                         | Sigma, same draws | Expected sigma | Share |
|-------------------------------|-------------------|----------------|-------|
| memory M1, M3, M5             | 1.10%             | 0.95%          | 55%   |
| mirror M6, M7                 | 0.83%             | 0.73%          | 33%   |
| sink units against their diode| 0.29%             | 0.35%          | 8%    |
| leg units against their diode | 0.30%             | 0.26%          | 4%    |
| cascodes, switches, the rest  | 0.06%             | not fitted     | 0.1%  |

The expected total is 1.28%. Over three sets of 30 seeds that schematic
read 1.45%, 1.58% and 0.94%, so one 30-sample figure can land anywhere in
about 1.2% to 1.6% for that design. Of the mirror's 0.73%, 0.40% comes from
the kit's length draw of 3 nm on L = 2.5 um, which more width does not
reduce.

The memory is bound by acquisition, because its gate capacitance is G1's
load. The attempts are below, each a scratch run on the schematic (offset at
tt with the sign-off's 30 samples, acquisition at slow_cold in the low range).

| Attempt | Change                                                    | Offset sigma | Acquisition | Other                                  |
|---------|-----------------------------------------------------------|--------------|-------------|----------------------------------------|
| 3       | none (this landing's bias, 14/5 memory units)             | 1.44%        | 84.7 ns     |                                        |
| 4       | mirror units 175/3.5 (twice the area)                      | 1.32%        | 113.0 ns    | acquisition missed                     |
| 5       | leg and sink units at twice the area                       | not run      | 84.6 ns     | wake 504.5 ns at slow_cold, missed     |
| 6       | memory units 8/6, strong inversion at a lower gm/I         | 1.34%        | 82.4 ns     | memory out of saturation until VBNC rose |
| 7       | 6 with VBNC raised and a triode PMOS in each mirror source | 1.13%        | 85.8 ns     | THD -49.0 dBc at slow_cold, missed     |
| 8       | 14/5 memory units with the mirror degeneration of 7        | 1.19%        | 86.7 ns     | THD -67.9 dBc at slow_cold             |

Attempt 7 lost THD because the higher Vgs of the 8/6 units at full scale in
the high range leaves the sampling switches little overdrive at 3.0 V.
Attempt 8 is the design. Each mirror unit has a 38/1 PMOS with its gate on
VSS in its source, about 400 ohm, which drops 80 mV at full scale and
divides every current error of the unit, whether from Vt or from length, by
1 + gm R. Its own mismatch is small, because its overdrive is nearly the
whole supply. The VBPM diode has a 19/1 copy at a quarter of the mirror's
full-scale current, so VBPM follows the drop. In the extracted sign-off run
the offset row reads 1.00% (30 samples) and acquisition 90.6 ns at
slow_cold, under the 95 ns aimed for with the core extracted.

## 15 Drawn core

layout/camsi_core.py places the kit's PCells and wires them on Metal1 to
Metal3. The first drawing passed the kit's DRC while the project's own
layout/rules.py found nine N+ points of the memory row 22 um from the nearest
tie (LU.b). The kit's deck asks only whether an N+ region touches a tie grown
by 20 um, which amounts to its nearest edge, and a test layout with a 30 um
N+ strip 25 um from its only tie passed the kit's latch-up table. The same
holds for M1.e: two 0.5 um Metal1 lines 5 um long at 0.20 um passed the
kit's Metal1 table. Both were run with the kit's run_drc.py on the test
layouts of tests/test_rules.py. Substrate-tie strips now run between the
memory units, and the farthest N+ point lies 18.65 um from a tie.

In the extracted netlist the half-width dummies, whose source and drain are
one net, carry source areas of 11.5 um^2 (G3) and 23.4 um^2 (G5) with
perimeters near 100 and 190 um, far more than their drawn diffusion. Why the
extraction assigns these areas was not traced. The extra junction adds
roughly 20 fF to G3 and 40 fF to G5, in the ratio the cell needs, and it is
simulated as written.

The wiring capacitances, printed by layout/coupling.py in `make layout`, are
C(G1,G5) = 0.71 fF and C(G1,G3) = 0.55 fF, 0.15 fF apart, and C(G5)/C(G3) of
the wiring is 1.999. droop_lo reads -0.112% at worst in the extracted
sign-off run, against -0.036% on the schematic before the layout (`sim`
droop at the three corners). The difference was not traced further, and it
is a fifth of the limit.

## 16 Corner crossings

`make crossings` ran crossings/camsi_crossings.toml on 2026-12-24, with every
block on its schematic, because its saturation row reads device probes. Its
corners are the crossings that the ranges allow: ff at 85 C and 3.0 V
(fast_hot_low), ss at 85 C and 3.0 V (slow_hot_low), ff at -40 C and 3.6 V
(fast_cold_high), ff devices with wcs passives at 85 C and 3.6 V (fast_wcs)
and ss devices with bcs passives at -40 C and 3.0 V (slow_bcs). The table
gives the worst figure of each row over both ranges.

| Row                 | fast_hot_low | slow_hot_low | fast_cold_high | fast_wcs | slow_bcs |
|---------------------|--------------|--------------|----------------|----------|----------|
| function (%)        | 0.149        | 0.280        | 0.347          | 0.113    | 0.156    |
| held error (%)      | -0.149       | -0.280       | -0.348         | +0.112   | -0.156   |
| acquisition (ns)    | 108.1        | 111.8        | 81.9           | 104.3    | 86.6     |
| wake (ns)           | 504.5        | 504.5        | 434.5          | 504.5    | 434.5    |

The saturation row holds at every crossing, 96 mV at worst (fast_hot_low,
low range). The regulated-cascode loop keeps 61.0 degrees or more and the
input loop 59.9 degrees or more at every crossing. Held error and function
hold everywhere. Two rows miss, and both miss only where the specification
does not state them. Acquisition is stated at the slow corner at -40 C, and
every crossing at 85 C takes longer than 100 ns. The likely cause is the
memory's gm at a given current, which falls with mobility, so G1 settles
more slowly. This was not isolated in a separate run. Wake is stated at the slow
corner, and at the 85 C crossings the hold that starts 255 ns after EN,
with EN 5 ns before a CLK fall, reads 2.4% high. VBP settles there with a
time constant near 40 ns and is still 4 mV low at the end of the track
before that hold, which by hand raises the leg current by about 0.8 uA, as
much as the held error (scratch run of wake at fast_hot_low with the bias
nets saved). A weaker
wake kick on VBP and VBN (0.6/6 and 1.5/6, or 1/9 and 2.5/9) changed
neither figure (scratch runs at slow_cold and fast_hot_low). Both misses are
listed in signoff/pending with their figures.

## 17 Offset at the other corners

`make mc CORNER=slow_cold` and `make mc CORNER=fast_hot` ran the offset
row's 30 samples with the core extracted on 2026-12-24. The sigmas are
1.09% at slow_cold and 0.93% at fast_hot, against 1.00% at tt in the
extracted sign-off run.

## 18 Acquisition and wake at the other corners

The acquisition and wake rows are judged at slow_cold alone, as the
specification states them. With the core extracted (`sim` acq and wake at
tt and fast_hot, 2026-12-24), acquisition reads 98.9 ns at tt and 107.9 ns
at fast_hot, and wake 504.5 ns at both, for the reasons of entry 16. A user
who needs 0.1% within 100 ns at 85 C must allow one more clock period.

## 19 Model without the level-dependent delay

The model's first form held the track delay at one value, so only the
static transfer (offset, gain and the second- and third-order terms from
17 DC levels) made distortion. It read -64.97 dBc (model) against
-62.66 dBc on the transistors with the core extracted, at tt, high range
(model bench, `sim` model at tt on 2026-12-24, figure thd_static_only_dbc). The held phase of a small tone
(5% of I) at five levels shows why: the delay from the photocurrent to the
held sample falls from 8.26 ns at 5% of I to 7.62 ns at 95%, and this
0.64 ns span leaves an HD2 near -67 dBc, in quadrature with the static one.
The fitted quadratic delay brings the model to -62.32 dBc, 0.34 dB from the
extracted transistors (HD2 -62.70 against -63.10 dBc, HD3 -73.00 against
-72.86 dBc). The delay is taken from the transistors as a whole, so the
input pole at G1, the switches' Ron C(G3) and the clock driver's edge
timing are all in it and are not separated.

## 20 Noise integrated to 10 GHz

The first noise estimate integrated the output current noise of the track
phase from 1 kHz to 10 GHz, the whole .noise sweep, and read 686 nA rms,
0.69% of I (model bench with the core extracted, `sim` model at tt on
2026-12-24). The output density is near 13 pA/rtHz up
to 30 MHz but stays near 7 pA/rtHz up to 10 GHz, which the held sample
never sees. The estimate now integrates to the noise bandwidth of the
track response, 1/(4 tau) with tau the mid-scale delay (32 MHz at tt), and
adds the sampled kT/C of G3 and G5 taken from charge steps on the floating
gates in hold: 65 nA from .noise and 68 nA from kT/C give 95 nA rms
(model, sign-off run `make check` of 2026-12-24, model bench at tt).
ngspice's per-device noise summary of the extracted netlist did not give
usable shares (device totals above the circuit's total), so the switches'
own on-state noise in .noise was not separated from the rest. The figure
stays an estimate and is labelled so.

## 21 Planted dummy slip seen by the model

The planted circuit fault (tests/faults/dummy_g5_full_width.patch) draws
the G5 dummy at the switch's full width, in the schematic and the layout.
signoff/camsi_core.toml catches it with the row core_held_error, which reads
+1.41% at tt, +1.14% at slow_cold and +1.65% at fast_hot on the extracted
core, against -0.38%, -0.32% and -0.36% clean (`signoff run
signoff/camsi_core.toml` on scratch copies, 2026-12-24). The model bench, run at tt
on a scratch copy with the patch applied and the GDS rebuilt (`sim` model
at tt on 2026-12-24), shows the slip in the fitted figures below, beside the
clean fit of the same day.

| Figure (model, tt)             | Clean      | Dummy slip |
|--------------------------------|------------|------------|
| offset_pct (e0)                | +0.061     | +1.323     |
| residue_mid_pct (held - track) | -0.010     | +1.423     |
| gain_error_pct (e1)            | -0.069     | +0.374     |
| second_order_pct (e2)          | +0.069     | -0.145     |
| thd_dbc                        | -62.32     | -59.02     |
| thd_transistor_dbc             | -62.66     | -59.25     |

The model still follows the transistors (0.23 dB apart), so a slip of the
cancellation shows as a residue of injected charge that the fit reports,
not as a disagreement of the model.

## 22 Planted logic fault

The first slips tried for the logic fault were in the non-overlap of
camsi_clk, and no row sees them. With the delay lines fed from phi_request
and phib_request in place of PHI and PHIB, the gap falls from 2.55 to
2.58 ns to between 1.78 and 2.03 ns. With each request waiting on the other
request node and the delay lines left out, it closes to between -0.09 and
+0.12 ns at the midpoint crossings (clk_tb on the schematic of camsi_clk at
the three corners, scratch runs of 2026-12-24). Even the closed gap moves the held error
by less than 0.004% at every corner and range (`sim` error on a scratch
copy of 2026-12-24, core extracted), and no row judges the gap itself.

A single slip in the enable gating cannot pass CLK in power-down, because
both the arm request and the arm latch take EN. With the arm request's EN
devices tied to CLK, PHI stays high and PHIB low through power-down, and
only the supply current of camsi_clk there rises, from below 0.5 nA to 157
to 293 nA (clk_tb on the schematic, scratch runs of 2026-12-24). Only powerdown_stretch could see that,
and a stretch row gates nothing.

The planted fault therefore inverts the range select of camsi_wake. The
table below gives the worst error of the typ bench, which the function rows
judge, without and with the fault (`sim` typ at the three corners with the
core extracted, the fault on a scratch copy, 2026-12-24). The held_error row catches it as well, at -3.61%,
-3.93% and -3.08% in the high range.

| Corner    | Range | Clean  | With the fault |
|-----------|-------|--------|----------------|
| tt        | low   | 0.077% | 0.231%         |
| tt        | high  | 0.135% | 3.61%          |
| slow_cold | low   | 0.142% | 0.139%         |
| slow_cold | high  | 0.155% | 3.93%          |
| fast_hot  | low   | 0.134% | 0.300%         |
| fast_hot  | high  | 0.075% | 3.08%          |

## 23 Input loop time constants in track

Entries 23 on come from the work on the track loop. Runs named `make loop`,
`sim` or `run` on a configuration other than signoff/camsi.toml name it.

The review's cause of the slow and level-dependent track (the review table,
R13) is tau(G1) = C(G1)/gm1, with all eight memory units' gates on G1 and
only M1's two units giving gm. The loop bench (benches/loop.sp) fits the
input loop in track, H(s) = K/(1 + a1 s + a2 s^2) from the photocurrent to
G1, from its response at 1 MHz against 1 kHz, so that a1 = tau(G1) and
a2/a1 = tau(IN) = C(IN)/gm(MC1). It ran on the landed core, extracted, at
the five corners of signoff/camsi_every_corner.toml (`make loop` on a
scratch copy of the landed tree, 2026-12-24).

| Corner       | Photodiode | tau(G1) dark / full (ns) | tau(IN) dark / full (ns) | zeta dark / full |
|--------------|------------|--------------------------|--------------------------|------------------|
| tt           | 2 pF       | 12.39 / 8.58             | 1.92 / 1.76              | 1.27 / 1.10      |
| tt           | 5 pF       | 13.11 / 9.14             | 6.08 / 5.80              | 0.73 / 0.63      |
| tt           | 10 pF      | 14.29 / 10.09            | 12.08 / 11.53            | 0.54 / 0.47      |
| slow_cold    | 2 pF       | 11.27 / 7.70             | 1.53 / 1.34              | 1.36 / 1.20      |
| slow_cold    | 10 pF      | 13.05 / 9.14             | 10.20 / 9.60             | 0.57 / 0.49      |
| fast_hot     | 2 pF       | 13.70 / 9.53             | 2.32 / 2.17              | 1.22 / 1.05      |
| fast_hot     | 5 pF       | 14.50 / 10.14            | 7.02 / 6.79              | 0.72 / 0.61      |
| fast_hot     | 10 pF      | 15.84 / 11.15            | 13.80 / 13.37            | 0.54 / 0.46      |
| slow_hot_low | 5 pF       | 14.58 / 10.33            | 6.47 / 6.02              | 0.75 / 0.65      |
| fast_hot_low | 5 pF       | 14.54 / 10.16            | 6.70 / 6.38              | 0.74 / 0.63      |

The finding holds: tau(G1) falls by 1.44 from dark to full scale at tt
(square root of two for strong inversion), and is 10% longer at fast_hot
than at tt. At 2 pF the poles are real, 10.0 and 2.4 ns dark at tt; at
5 pF they are complex, 17.8 MHz with zeta 0.73, and at 10 pF 12.1 MHz with
zeta 0.54, an envelope of 24 ns. tau(IN) grows by about 1.2 ns a pF, so
gm(MC1) is near 0.83 mS. At 0.5 pF the fit gives a negative tau(IN): the
second pole is then set by other nodes, not by C(IN), and the two-pole fit
does not describe it, so the 0.5 pF case is judged on the stb bench only.

Two things the finding left out add to the track time. At each track start
G3 and G5 share their charge with G1, which drops 86 mV, and the mirror's
D6 moves 99 mV and settles in about 5 ns (G1 and D6 on the acq deck at tt,
core extracted, scratch run of 2026-12-24). The charge sharing is a
large-signal step that the loop's slow pole must put back at every sample.

## 24 Bias settling after a wake

The review measured VBP settling with a time constant near 40 ns at 85 C
(R14). Fits of the exponential tail of VBP and VBN on the wake deck of the
landed core, extracted, gave 34 and 38 ns for VBP at tt and fast_hot, and
42 and 47 ns for VBN (scratch runs of 2026-12-24). Both are set by gate
area: the four leg units of 40/4 put 640 um^2 of gate on VBP, which the
25 uA diode of camsi_bias charges through its 1/gm, and the four sink units
of 24/8 put 768 um^2 on VBN. In the low range three of the four units carry
no current, because their cascode gates are off, but their gates stayed on
the bias lines.

Fix: the gates of leg units 2 to 4 move to VBP2, and of sink units 2 to 4 to
VBN2, which follow VBP and VBN through a switch in the high range and sit at
VDD and VSS in the low range. VBP then settles with 21 to 23 ns, and wake
reads 374.5 ns at tt and 434.5 ns at fast_hot, from 504.5 ns at both (`sim`
wake on the schematic on a scratch copy, 2026-12-24). The review of the
change (doc/design_review.rst, T8) notes that a change of range now charges
the idle gates onto VBP and VBN; no bench covers a change of range in
operation, which the specification does not ask for.

## 25 Memory-gate follower

R20 of the review table separates the remedies: more current gain into G1
serves the 2 pF acquisition and thd_lo, and only a larger effective
gm(MC1) moves the photodiode's pole. The change built here takes the
first. MC1's drain and the input legs move from G1 to a new node H, and an
NMOS source follower MF (80/0.45) drives G1 from H in the low range. The
charge that G3 and G5 share with G1 at each track start is then put back
through 1/gm of MF in a few ns, not through the loop's slow pole, and the
loop integrates on C_H, which is chosen, not on the eight units' gates.
A series R_Z (a PMOS switch in triode) puts a zero near the photodiode's
pole. In the high range G1 sits too high for MF's Vgs under the legs, so
H joins G1 through a wide transmission gate and MF carries no current.
A fresh review of the proposal came first (doc/design_review.rst, section
6). The attempts on the way, on the schematic (`sim` acq and stb of
signoff/camsi_every_corner.toml on scratch copies, 2026-12-24):

| Attempt                                        | Result                                              | Kept |
|------------------------------------------------|-----------------------------------------------------|------|
| follower, sink 12 uA, C_H 1.3 pF with R_Z      | acquisition 2 pF at fast_hot 109 ns, ringing        | no   |
| follower sink doubled (24/2 on VBN)            | 2 pF at fast_hot 67 ns                              | yes  |
| C_H 1.05 pF                                    | thd_lo -55.9 dBc at tt, but 5 pF rang, 131 to 186 ns | no   |
| 0.2 pF straight on H besides C_H behind R_Z    | no ringing at 85 C with 0.5 pF                      | yes  |
| idle leg and sink gates off their bias (entry 24) | wake 374.5 to 434.5 ns                          | yes  |

With all kept, the schematic read: acquisition at 2 pF 58.8 to 77.5 ns and
at 5 pF 82.8 to 107.1 ns over the five corners, 10 pF 99 to 144 ns;
low-range input phase margin 55.7 to 78.9 degrees (0.5 pF at least 75.6);
high-range phase margin at 10 pF 37.8 to 42.2 degrees; wake 374.5 to
434.5 ns. The extracted figures of the final sizes are in the README.

Power-down: with EN low the follower's sink is off and H would float, so a
small switch on ENB joins H to G1 (T2 of the review).

## 26 Booster on MC1

Only a larger effective gm(MC1) moves the photodiode's pole (R20). With
the follower in place, an ideal booster (a voltage-controlled source of
gain 6 from IN to MC1's gate, flat in frequency) brought acquisition at
5 pF to 87 ns at tt (`sim` acq on the schematic, scratch copy,
2026-12-24). A transistor booster that drove MC1's gate through a coupling
capacitor, so that VBNC keeps the DC point, left a slow tail: the coupling
network's time constant, far longer than the track, holds part of each
step, and 0.1% took 346 ns at 5 pF (same run). A DC-coupled booster needs a
gain near 6 flat to about 400 MHz by hand (R20), half the hv fT, and a
headroom on IN that the 3.0 V supply does not leave beside MC1 and the
legs. The booster was dropped; the 5 pF acquisition is entry 29.

## 27 High-range input phase margin at 10 pF

In the high range H joins G1, so the loop is the landed one: C(G1) of all
eight units against gm1 at four times the current, and the 10 pF
photodiode's pole. Its phase margin read 42.1 degrees on the landed core
and 37.8 to 42.2 degrees on the first cut of the follower (stb, schematic,
five corners, scratch runs of 2026-12-24), against 45 degrees of
input_pm_every_photodiode. Three attempts, on the schematic at tt and
fast_hot (scratch runs of 2026-12-24):

| Attempt                                            | Phase margin at 10 pF     | Other effect                      | Kept |
|----------------------------------------------------|---------------------------|-----------------------------------|------|
| C_H also on in the high range, R_Z an NMOS switch  | 53 degrees                | thd_hi -56.3 dBc at fast_hot      | no   |
| MC1 twice as wide (53 um a unit)                   | +3.4 degrees              | moves the held error (entry 30)   | in part |
| H to G1 switches twice as wide                     | +1 degree                 | more charge on G1 at range change | no   |

C_H on G1 in the high range slows the track where the high range's THD
row has the least room, so the high range keeps the landed loop, and the
row stays open at 10 pF with the figure of the final sizes (README).

## 28 Low-range THD

thd_lo stays near -51 to -52.5 dBc with the follower (entry 25), against
-52.6 dBc before. The follower takes the charge sharing off the loop, but
the loop's crossover is still gm1/C, now with C_H in place of C(G1), and
gm1 of M1 in strong inversion still moves as the square root of the level.
The delay from the photocurrent to the held sample therefore still falls
from dark to full scale, and that span, not the charge sharing, makes the
HD2. `make loop` at tt on this core, extracted (2026-12-25), reads the
first-order term a1 of the fit (entry 23) at 12.98 ns dark and 8.72 ns at
full scale with 2 pF, and 13.58 / 9.21 ns with 5 pF, against 12.39 / 8.58
and 13.11 / 9.14 ns for the landed core. The zero of R_Z makes the fit's
tau(IN) negative up to 5 pF, so only a1 is read here. By hand, a span of the delay Δτ gives HD2 near ω Δτ / 4 for a
full-scale tone at ω, so the 3.7 ns span from dark to full scale at tt
(entry 23) gives about -52 dBc at 437.5 kHz, and -56 dBc needs a span
under about 2.3 ns. The span scales with C_H/gm1, so only a smaller C_H
shortens it, and a smaller C_H moves the loop's crossover towards the
photodiode's pole. Three attempts (`sim` on the schematic, scratch copies
of 2026-12-24; the baseline reads -52.11 dBc at tt and -51.26 dBc at
fast_hot on the same runs):

| Attempt                          | thd_lo tt / fast_hot (dBc) | Cost                                          |
|----------------------------------|----------------------------|-----------------------------------------------|
| C_H 1.05 pF                      | -55.9 / not run            | 5 pF acquisition rang, 131 to 186 ns          |
| C_H 0.9 pF, R_Z doubled (1/0.4)  | -54.76 / -53.88            | low-range phase margin at 10 pF 42.3 degrees at fast_hot |
| C_H 0.9 pF, R_Z 1/0.8            | -55.51 / -53.98            | phase margin at 10 pF 16.6 degrees at fast_hot, 5 pF acquisition 181 ns at tt |

R_Z doubled alone left THD where it was (-52.28 dBc at tt). The review of
the proposal found the same limit (doc/design_review.rst, T3): the
topology has no term that makes the delay independent of the level, and
a faster loop needs the photodiode's pole moved first (entry 26). The
landed C_H of 1.3 pF stays, and the row stays open with its best figure of
the final sizes.

## 29 Acquisition with a 5 pF photodiode

At 5 pF the slower pole is the photodiode's, gm(MC1)/C(IN), which the
follower does not move (R20). On the schematic the 5 pF case missed
100 ns at the two crossings at 85 C and 3.0 V. The attempts (scratch runs
of 2026-12-24, schematic, at those corners):

| Attempt                                   | 5 pF at slow_hot_low / fast_hot_low (ns) |
|-------------------------------------------|------------------------------------------|
| follower, MC1 26.5/0.45                   | 107.1 / 100.9                            |
| follower, MC1 53/0.6                      | 105.45 / 101.3                           |
| follower, MC1 47/0.6 (kept)               | 105.56 at slow_hot_low                   |
| transistor booster on MC1 (entry 26)      | tail to 346 ns at tt                     |
| R_Z doubled (1/0.4), MC1 47/0.6           | 103.04 at slow_hot_low; 10 pF phase margin 44.8 degrees at fast_hot |

A wider MC1 gives more gm(MC1) only as the square root of W at a fixed
current, and adds C(IN) of its own; more current in MC1 means more current
in the legs and the memory, which the offset row holds. With the core
extracted at the final sizes, 5 pF reads 79.7 to 97.1 ns at four corners and
102.74 ns at slow_hot_low, where the step down to dark settles last
(`run` of signoff/camsi_every_corner.toml, 2026-12-24). The row stays open
there with that figure.

## 30 Held error and the size of MC1

With MC1's drain moved from G1 to H, the held error of the low range fell
to -0.327% at slow_cold (extracted core, `sim` error, 2026-12-24), outside
the 0.25% that this work keeps. H sits near 2 V, where G1 sat near 1 V, so
MC1's drain-induced barrier lowering lifts IN by about 16 mV against D3,
and M1's drain conductance turns that into an error that grows with the
level. A longer MC1 lowers the effect and a wider one lowers its Vgs; the
corners' spread of about 0.38% stays whatever the size, so the size only
centres it. Scan of the held error bench at three corners, both ranges
(`sim` error on the schematic, scratch copies of 2026-12-24):

| MC1 unit   | Low tt  | Low slow_cold | Low fast_hot | High tt | High slow_cold | High fast_hot |
|------------|---------|---------------|--------------|---------|----------------|---------------|
| 13/0.45    |         | -0.269        |              |         |                |               |
| 26.5/0.9   |         | +0.257        |              |         |                |               |
| 53/0.9     | +0.154  | +0.077        | +0.361       |         |                |               |
| 35/0.6     | +0.130  | -0.089        | +0.315       | +0.179  | +0.088         | +0.361        |
| 53/0.6     | -0.086  | -0.237        | +0.136       | +0.078  | -0.128         | +0.132        |
| 53/0.65    | +0.069  | -0.210        | +0.171       | +0.091  | -0.107         | +0.183        |
| 47/0.6     | +0.067  | -0.210        | +0.161       | +0.089  | -0.108         | +0.170        |

47/0.6 was kept. The first three rows ran on an earlier cut of the
follower, in the low range only, so they show the trend and are not
compared digit by digit with the rest. Drawn and extracted, it reads +0.083%,
-0.201% and +0.186% in the low range at tt, slow_cold and fast_hot, and
+0.092%, -0.107% and +0.175% in the high range (`sim` error with the core
extracted, 2026-12-24).

## 31 Clock gap row

The project's own finding M1 (entry 22) left the non-overlap gap of
camsi_clk without a row. clock_gap now judges the least gap of PHI and PHIB
at mid-supply, both edges, over six periods, on camsi_clk loaded by the
core's switch gates and the drawn PHI and PHIB wiring (benches/clock_gap.sp),
at least 1 ns at the five corners. It reads 2.11 ns at slow_cold and at most
3.06 ns at slow_hot_low (`run` of signoff/camsi_every_corner.toml,
2026-12-24). The planted fault tests/faults/phi_waits_on_phib_request.patch
lets the PHI request wait on the PHIB request instead of PHIB's delayed
edge, which a designer could do to save the delay line; the gap then reads
-0.035 to +0.004 ns over the five corners in the same run, and clock_gap
catches it without a whole-circuit bench.

## 32 Corner crossings after the track-loop change

`make crossings` of 2026-12-24 ran crossings/camsi_crossings.toml, every
block on its schematic, at fast_cold_high (ff, -40 C, 3.6 V, bcs),
fast_wcs (ff, 85 C, 3.6 V, wcs) and slow_bcs (ss, -40 C, 3.0 V, bcs).
acquisition_lo reads at most 68.96 ns and wake_lo 434.5 ns (fast_wcs), so
the two crossing misses of entry 16 are mended and left signoff/pending.
The new rows there read: acquisition at 2 and 5 pF 58.4 to 94.7 ns (met),
10 pF 78.1 to 125.6 ns (stretch), input phase margin 35.4 degrees at
fast_cold_high in the high range at 10 pF (open, as at the five corners),
and thd_lo -52.97 to -51.26 dBc (open). The held error reads -0.210% to
+0.170% and the function row at most 0.210%.

The same run read a cascode margin of 11 mV, on xmpc2 at fast_cold_high in
the low range. xmpc2 is the cascode of leg unit 2, which carries no current
in the low range: its gate is at VDD, and since entry 24 the gate of the
unit under it is too, so PI2 floats and its Vds means nothing. The
saturation bench now lists a probe that carries under 100 nA at both
levels as off and leaves it out of the figure, and probes the follower's
sink. Rerun at the three crossings (`sim` saturation of
crossings/camsi_crossings.toml, both ranges, 2026-12-25), the margin reads
97.9 mV at fast_wcs in the low range, 97.9 to 137.8 mV over the six cases,
and on signoff/camsi_schematic.toml 96.1 mV at fast_hot_low in the low
range (`signoff run` of the same day).

## 33 Held offset after the track-loop change

The extracted 30-sample figure of offset_sigma_lo read 1.44% in `make
check` of 2026-12-24, against 1.00% for the landed core. One sample reads
+4.71%. ngspice deals the fixed-seed draws to the devices in netlist order,
so the new devices of the core give every device of the extracted netlist
other draws, and the two figures are two samples of the same statistic
(entry 14: one 30-sample figure of that design could land anywhere in
about 1.2% to 1.6%; its expected sigma was 1.28% before the mirror
degeneration). On the schematic the same 30 samples (`sim` offset at tt,
scratch copies of 2026-12-24) read:

| Schematic                                   | Offset sigma |
|---------------------------------------------|--------------|
| landed core                                 | 1.219%       |
| this core                                   | 1.220%       |
| this core, MC1 back to 26.5/0.45            | 1.219%       |
| this core, follower off, H tied to G1       | 1.220%       |

The last three share their draws, and the follower moves each sample by
0.07% to 0.08%. `make mc` of 2026-12-24 with the core extracted reads
1.57% at slow_cold and 1.32% at fast_hot (1.09% and 0.93% for the landed
core, entry 17); the same sample, 27, is the largest at all three corners
(+4.71% at tt, +5.00% at slow_cold). Its hold step from G1 to G3 and G5 is
0.15 mV and 0.07 mV, as in a sample near zero (sample 9, 0.18 mV and
0.10 mV; the run's deck rerun with node prints), so its offset is a static
current mismatch of the matched groups, not injected charge. The change of the track loop does not move the offset; the
draw does. This work holds the offset to 1.2% at tt, which the extracted
draw misses, so it is noted at the end of signoff/pending. Lowering the
expected sigma means larger memory units (55% of it), whose gates load G1
in the high range, where the follower does not run, and that loop sets
thd_hi, which has 1.3 dB left (entry 14 for the earlier attempts).

Three attempts at the 1.2%, each on the schematic with the same 30
samples (`sim` offset at tt, scratch copies of 2026-12-25; this core reads
1.220%):

| Attempt                                                   | Offset sigma | Cost                                   |
|-----------------------------------------------------------|--------------|----------------------------------------|
| 1 mirror degeneration doubled (38/1 to 19/1, bias 9.5/1)  | 1.179%       | other rows not run                     |
| 2 memory units 14/5 to 17/6 (area 1.46 times)             | 1.103%       | thd_hi at fast_hot -60.02 against -62.64 dBc |
| 3 both                                                    | 1.061%       | as attempt 2                           |

Attempt 1 moves the figure by 3%, which would take the extracted 1.44% to
about 1.39%, still over 1.2%. Attempts 2 and 3 lower it by 10% and 13%,
but the larger gates on G1 slow the high-range loop, and thd_hi at
fast_hot falls to -60.02 dBc on the schematic; the extracted core has read
about 1.4 dB worse than its schematic on thd_hi, so it would miss the
locked -60 dBc. None is adopted, and the offset at tt stays at the extracted
1.44% (the row's own limit, 1.5%, is met), noted at the end of
signoff/pending.

## 34 Planted hold-load fault

tests/faults/hold_load_on_track_phase.patch switches the hold-phase load of
G1 with PHI, so 0.5 pF stays on G1 in track. With the follower driving G1
in the low range, acquisition_lo at slow_cold reads 66.3 ns with the fault
against 54.0 ns without (core extracted, `make check` of 2026-12-24), under
its 100 ns, and the fault is no longer caught. It stays in as a listed miss
in signoff/pending. The follower got a fault of its own,
tests/faults/follower_sink_on_high_range.patch, which enables its sink with
RHI in place of RHIB; function_typ catches it.

## 35 Run time of CI and the decks' time steps

.ci/run on a clean clone with an empty HOME took 32.9 minutes on 8 cores
(2026-12-25, 202.6 CPU-minutes), past the 30 minutes that this work aims
at. The sign-off runs took 149 s for camsi_core, 1031 s for camsi (spec
894 s, faults 137 s), 702 s for camsi_every_corner and 57 s for
camsi_schematic. Two causes:

- Time steps. Every long deck was held to its tran step (0.5 ns, 0.2 ns
  in acq) as its largest step: the THD record of 18.3 us held 52223 time
  points, where the clock edges alone need far fewer. Summed over their
  runs, acq (16 runs) took 36 minutes, THD (7 runs with the model's) 41,
  wake (6) 25 and error (6) 20, of about 212 run-minutes in all.
- Order. signoff starts the runs in the order of the rows, so in
  camsi_every_corner, whose THD row stood last, the three THD runs of
  about 6 minutes started 314 s into the run and ran alone at its end.

Cure: the decks thd, wake and error and the model's dc and tone decks take
steps of at most 1 ns, acq of at most 0.5 ns, and camsi_every_corner lists
its rows with the longest runs first. The same corner read with both steps
(`signoff sim --corner tt` of 2026-12-25, core extracted):

| Deck and figure                      | Old step        | New step        |
|--------------------------------------|-----------------|-----------------|
| thd, high range, thd_dbc             | -63.33 dBc      | -63.33 dBc      |
| thd, low range, thd_dbc              | -51.63 dBc      | -51.64 dBc      |
| error, held_error_pct, lo / hi       | 0.08314 / 0.09237 % | 0.08316 / 0.09233 % |
| wake, wake_ns (each of five wakes)   | 434.5 ns        | 434.5 ns        |
| model, thd_delta_db                  | 0.256 dB        | 0.252 dB        |
| model, delay_mid_ns / delay_span_ns  | 8.578 / 0.770   | 8.578 / 0.769   |
| acq, 2 pF, up / down                 | 55.73 / 53.26 ns | 55.97 / 52.32 ns |
| acq, 5 pF, up / down                 | 69.44 / 84.36 ns | 68.93 / 84.32 ns |

The held samples do not move. The acquisition moves by up to 0.95 ns: it
is the last exit of the output from a band of 0.1%, and near that band the
output settles at roughly band/tau, about 25 nA in 15 ns in the low range,
so 1 ns of crossing time is a difference of about 2 nA, under 0.01% of
I, in the output. acq keeps the finer 0.5 ns step for that reason.

After the change .ci/run on a clean clone of commit 1a1b705 with an empty
HOME took 23.6 minutes on 8 cores (145.7 CPU-minutes, 2026-12-25): camsi_core
103 s for spec and faults, camsi 711 s for spec and 99 s for faults,
camsi_every_corner 376 s and 21 s, camsi_schematic 56 s. Every corner of
every row was run, as before. The figures that moved are those of the
acquisition, by at most 0.43 ns (fast_hot_low, 5 pF: 91.16 to 90.73 ns), and
the rows held before stay held: acquisition_lo reads 54.17 ns against 54.03,
and acquisition_every_corner with 5 pF at slow_hot_low 102.66 ns against
102.74, still open. By core count alone a 2-core machine would need about
75 minutes, inside the 120 minutes that CI allows.

Two later runs of .ci/run on clean clones with an empty HOME, with no
change to a deck or netlist, read the worst figure of every row as the run
of 1a1b705 (the values tables of these two runs, in all four
configurations, are the same to the byte) and took
26.2 minutes (commit 18aee51, 165.1 CPU-minutes) and 25.2 minutes (commit
2e357f8, 157.4 CPU-minutes) on 8 cores, 2026-12-25. The spread of about
2.6 minutes over the three runs comes with the same decks and netlists;
the machine's other load during them was not recorded.

## 36 Expected offset sigma

One 30-sample sigma moves by about 13% with the draw, and every change of
the extracted netlist deals the devices other draws (entry 33), so the
offset margin is held on the expected sigma. `make offset_fit` fits it by
the method of entry 14: each device's own draws of the 30 fixed-seed
samples (delvto, factuo, w and l) are read back, each matched group is
rerun alone with them, and the offset is fitted as a linear function of
the draws, which gives each group's sigma from the kit's mismatch
constants. The booster MB, its load, RL and the replica in camsi_bias are
a group of their own. On the final core, extracted, at tt (`make
offset_fit` of 2026-12-25 on commit cbc1b34, whose uncommitted changes
were to documents only; groups recomputed with xsbh named in bias, other,
where it had been unlisted):

| Group                              | Gate area (um^2) | Expected sigma | Share | Against the memory's area |
|------------------------------------|------------------|----------------|-------|---------------------------|
| memory M1, M3, M5                  | 560              | 0.946%         | 64.1% | 1.00                      |
| mirror M6, M7 and degeneration     | 1402             | 0.558%         | 22.3% | 0.93                      |
| sink legs and VBN diode            | 960              | 0.351%         | 8.8%  | 0.49                      |
| input legs and VBP units           | 960              | 0.256%         | 4.7%  | 0.35                      |
| switches and dummies               | 112              | 0.034%         | 0.1%  | 0.02                      |
| cascodes                           | 462              | 0.007%         | 0.0%  | 0.01                      |
| booster and replica                | 549              | 0.003%         | 0.0%  | 0.00                      |
| bias, other and the rest           |                  | 0.002% or less | 0.0%  |                           |

The expected sigma is 1.182%, within the 1.2% that this work holds. The
last column is the group's sigma against what Pelgrom's law gives for its
gate area scaled from the memory's, so a figure above one would be a share
larger than the area explains; no group has one. The booster and its
replica add 0.003%: MB's offset moves IN and D3 together, and RL's end
sits on VBNC, so a mismatch there moves the held level only through IN -
D3, at about 0.004% of I per mV (entry 37). The fit predicts the 30 drawn
samples with a correlation of 0.997 (predicted 1.186%, simulated 1.213%,
rms difference 0.101%).

The 30-sample figure of the row at tt with seeds 1 to 4 (`signoff sim
signoff/camsi.toml offset --corner tt --seed N` of 2026-12-25, core
extracted; seed 1 is the row's fixed seed, read in `make check` of the
same day): 1.213%, 1.106%, 1.414% and 1.280%, and 1.249% over the 120
samples pooled about their common mean. Before the booster the same
seeds read 1.44%, 1.14%, 1.28% and 1.21%, 1.27% pooled. The pooled figure
has a standard error near 6.5%, so 1.249% and the expected 1.182% agree.
The high range's THD, which the larger memory units of entry 33 would
cost, stays at -61.17 dBc at fast_hot, and no unit was resized.

## 37 Input booster

The photodiode's pole gm(MC1)/C(IN) sets thd_lo, the 5 pF acquisition and
the 10 pF phase margin together (entries 27 to 29, R26). MB, an NMOS common
source with its gate on IN, now drives MC1's gate GB in the low range, so
the photodiode sees gm(MC1) times 1 + A. It is DC-coupled, unlike the
booster of entry 26, so no coupling network leaves a tail.

Hand model. With gm_c the transconductance of the two MC1 units, A0 the
booster's gain and ω_b its pole (RL and the load MBL against C(GB)), the
input admittance is

    Y_in(s) = s C_IN + gm_c (1 + A0 / (1 + s/ω_b))

and IN answers the photocurrent with the pole pair

    ω_n = sqrt(gm_c (1 + A0) ω_b / C_IN)
    ζ   = (C_IN + gm_c/ω_b) / (2 sqrt(C_IN gm_c (1 + A0) / ω_b))

The booster is also a loop of its own, GB to IN through MC1 as a follower
and back through MB:

    T_b(s) = A0 / (1 + s/ω_b) · gm_c / (gm_c + s C_IN)

At tt, dark, low range (`sim` in_level with device prints at tt,
schematic, scratch copy of 2026-12-25): gm_c = 2 x 0.286 mS, MB 1.83 mS at
137 uA, and the stb bench reads A0 = 18.2 dB (8.2) with
ω_b/2π = 55 to 59 MHz. With 10 pF the photodiode's own pole, 9.1 MHz
without the booster, becomes a pair at ω_n/2π near 69 MHz with ζ = 0.48.
T_b by hand crosses at 53 MHz with 57 degrees at 10 pF, and at 260 MHz
with 47 degrees at 0.5 pF; the stb bench (injection at GB, `sim` stb at
five corners, schematic, 2026-12-25) reads 52.4 degrees at 10 pF and a
crossing of 254 to 263 MHz with 69.8 to 76.0 degrees at 0.5 pF at tt. The
hand model finds the crossing and leaves out a further 22 degrees of
phase at 0.5 pF, which was not traced. Over the five corners the booster's
gain reads 16.9 to 23.3 dB and its pole 39 to 59 MHz: RL is a triode
device whose resistance moves with its Vgs - Vt, about three times over
the corners (reviewer's B4).

The proposal (CAMSI architecture, section 9.3) asked for a gain of 2
flat to 250 to 300 MHz with C_H near 0.7 pF. The built booster has more
gain and a lower pole: with a gain of 8 the photodiode's pair near 69 MHz
stays well above the input loop's crossover, 23 to 33 MHz with 10 pF at
fast_hot in the low range (stb, schematic, 2026-12-25), even with the
booster's pole near 50 MHz. C_H came down to 0.55 pF, with 0.2 pF
straight on H. The review of the proposal is section 10 of doc/design_review.rst.

Level of IN. MB sets IN at its own Vgs at about 137 uA. A replica in
camsi_bias (MBR at MB's density on the 10/10 gate of its loop, and one MC1
unit MC1R) sets VBNC = INR + Vgs(MC1R), so D3 = VBNC - Vgs(MC3) follows
IN over the corners, and RL carries no DC current (GB rests within 2 mV
of VBNC at tt). The in_level bench prints IN - D3 (`sim` in_level,
schematic, 2026-12-25), in mV, dark / full scale:

| Corner       | IN - D3, dark / full | IN, low range |
|--------------|----------------------|---------------|
| tt           | -55.7 / -27.8        | 0.71 V        |
| slow_cold    | -40.6 / -16.4        | 0.80 V        |
| fast_hot     | -68.9 / -37.4        | 0.61 V        |
| slow_hot_low | -35.0 / -3.1         | 0.75 V        |
| fast_hot_low | -58.6 / -27.2        | 0.63 V        |

The 5 mV that the proposal asked for is missed: the replica copies MB and
one MC1 unit, not the difference between MC1's drain at H near 1.7 to
1.9 V and the replica's drain near X, nor the memory's own drain current,
and the reviewer found the 5 mV out of reach for a replica of this kind
(B2). The held error is what the level moves, at about 0.004% of I per
mV: 20 mV added in series with VBNC moved IN - D3 by -6.0 mV and the held
error at tt, low range, from -0.069% to -0.045% (`sim` in_level and error,
schematic, scratch copy of 2026-12-25). It stays within 0.25% at the three corners:
-0.069%, -0.102% and +0.075% in the low range, +0.089%, -0.108% and
+0.170% in the high range (tt, slow_cold, fast_hot; `sim` error,
schematic, 2026-12-25). MC1 stays 47/0.6 (reviewer's B1): 40/0.45 (cut s4)
read thd_lo -58.46 / -59.64 / -57.40 dBc but a held error of -0.255% at tt
in the high range.

Headroom. The saturation bench now probes MB and its load MBL with the
devices of the input path. At slow_cold and at ss, 85 C, 3.0 V in the low
range (`sim` saturation, schematic, scratch copy with that corner added,
2026-12-25), Vds - Vdsat reads, in V, at the worst of dark and full scale:
MB 1.45 and 1.28, MBL 1.09 and 1.02, MC1 1.01 and 0.91, M1 0.48 and 0.36,
the input leg 0.32 at ss, 85 C, 3.0 V, the follower's sink 0.52; the
worst device of the low range stays the mirror's M7 at 0.102 V, as before.
In the high range MB and MBL are off (under 100 nA) and GB joins VBNC, so
IN sits where the landed design put it, above M1's Vdsat at 2I.

Power-down. ENB pulls GB to VSS (xgbd), MBL's gate VBB goes to VDD with
ENL and RLO (xcbb1, xcbb2), and VBB hangs on the start-up diode NSD, not on
VBP or VBN, as do the replica's gates; the clamps xcbnr, xcbnh and xcinr
hold VBNR and INR at VSS (reviewer's B6). The booster draws 138 uA in the low range at tt, and its replica and
VBB branches another 78 uA (34, 15 and 29 uA; `sim` in_level with device
prints, schematic, scratch copy of 2026-12-25), against the 40 to 80 uA
that the proposal gave the booster alone. Both are off in the high range,
where the supply row is judged. A 60 uA booster read booster phase margins
of 41 to 43 degrees with a 10 pF photodiode (schematic, scratch runs of
2026-12-25), so the current stays.

Noise. MB's thermal noise, about 3.7 nV/√Hz at 1.83 mS, reaches the input
as s C(IN) vn: by hand about 9 nA rms with 2 pF and 47 nA with 10 pF to
50 MHz, before the track loop's own band limits it (reviewer's B7). The
model's .noise runs in the high range, where the booster is off. The
model fit now also runs .noise in the low range, with the booster, and
prints its track-phase output noise integrated to the high range's band
(noise_track_low_range_na): 34.1, 32.6 and 34.3 nA rms at tt, slow_cold
and fast_hot (`make model` of 2026-12-25, core extracted), against 60.5,
59.9 and 59.8 nA rms in the high range. The model itself stays the high
range's.

Wrong-way step (R27). After a step from full scale to dark in hold, the
output at the start of the next track first moves the wrong way. On this
design the acq bench (`sim` acq at tt, schematic, 2026-12-25, low range)
reads a peak of 16.9 to 17.0 uA (68% of I) 6.4 to 6.7 ns after the track
starts, back within 1% of I after 12.2 to 12.4 ns with 2, 5 and 10 pF,
against about 15 uA for about 20 ns before the booster. The step hardly
depends on C(IN): it is the charge G3 and G5 share with G1 at the track
start, which the loop now removes in about 12 ns. The extracted figures
at the five corners are in entry 39.

## 38 VBNC decoupling for the high range

With the booster in place the high range's input phase margin at 10 pF
fell to 33.45 degrees at tt (schematic), against 37.75 for the core before
the booster on the same bench (commit 49484d8, schematic; 42.2 extracted).
In the high range the booster is off and MC1's gate is VBNC, which sits
behind the diode xmbn1 and the switch xsbh; MC1's Cgs ties it to IN, so
VBNC follows IN and MC1's effective gm falls at the loop's crossover. The
attempts (`sim` stb, tt, high range, 10 pF, schematic, scratch copies of
2026-12-25):

| Attempt                                              | Input phase margin |
|------------------------------------------------------|--------------------|
| a MC1 units 40/0.45 ng=4                             | 35.18 degrees      |
| b booster devices taken off GB                       | 32.65 degrees      |
| c xsbh shorted by 1 ohm                              | 33.69 degrees      |
| d 1 pF on GB                                         | 53.2 degrees       |
| e 1 pF on VBNC                                       | 52.1 degrees       |
| f 0.3 pF on VBNC                                     | 42.5 degrees       |
| g 0.5 pF on VBNC                                     | 46.3 degrees       |
| p 1 pF on VBNH, xsbh 4/0.45                          | 50.83 degrees      |
| q 1 pF on VBNH, xsbh 16/0.45 in two fingers          | 51.70 degrees      |

b and c show that neither the booster's devices nor the switch's
resistance is the cause; d to g show that the node wants to be an AC
ground. A capacitor on GB would load the booster's pole in the low range.
Case e, kept first, met the row in the high range (51.6 to 54.2 degrees
at the five corners) but took the low range at fast_hot with 10 pF from
55.1 to 48.5 degrees and the booster's own margin from 46.7 to 42.4
degrees: in the low range VBNC is the replica's output and RL's far end,
and the capacitor slows the replica's loop. On VBNH the capacitor reaches
VBNC only through xsbh in the high range, and the low range reads as
before (55.1 and 46.7 degrees at fast_hot, case p). p was kept: it meets
the row with the switch as it was, and q's wider switch buys 0.9 degree.
The capacitor xcvbn is a 20/11 NMOS gate in camsi_bias (about 1 pF).

With p, the stb bench at the five corners (schematic, 2026-12-25) reads,
in degrees, input phase margin in the high range 50.83 / 50.42 / 51.04 /
50.51 / 52.78 at 10 pF and 82.4 to 85.4 at 0.5 pF (tt, slow_cold,
fast_hot, slow_hot_low, fast_hot_low), and in the low range 59.0 / 63.7 /
55.1 / 62.7 / 58.7 at 10 pF and 78.3 to 81.3 at 0.5 pF; the booster's own
margin is 46.7 to 54.7 degrees at 10 pF and 54.4 to 71.9 at 0.5 pF. The
design target of 55 degrees stays missed in the high range at 10 pF. At
tt wake reads 374.5 ns, the 2, 5 and 10 pF acquisitions 51.5, 53.8 and
58.3 ns, and thd_lo -58.42 dBc, as before the capacitor (same day,
schematic). The extracted figures are in entry 39.

## 39 Regulated input, extracted

The core was drawn again at its final sizes (MC1 units 47/0.6 in eight
fingers, the booster MB beside the bypass, its load MBL above MC1) and
signed off with zero DRC errors, an LVS match and the coupling check
within its bounds (`make layout` and `make check` of 2026-12-25 on commit
fdd5d8e). With the core extracted, the same `make check` reads the rows of
signoff/camsi_every_corner.toml at the five corners (tt / slow_cold /
fast_hot / slow_hot_low / fast_hot_low):

| Figure                                         | tt     | slow_cold | fast_hot | ss, 85 C, 3.0 V | ff, 85 C, 3.0 V |
|------------------------------------------------|--------|-----------|----------|-----------------|-----------------|
| thd_lo, 437.5 kHz tone (dBc)                   | -57.61 | -58.74    | -56.64   | not judged      | not judged      |
| acquisition, 2 pF (ns)                         | 48.2   | 41.2      | 54.6     | 57.3            | 55.9            |
| acquisition, 5 pF (ns)                         | 49.7   | 42.4      | 55.1     | 59.2            | 57.6            |
| acquisition, 10 pF (ns, stretch)               | 55.6   | 45.9      | 64.4     | 63.8            | 63.7            |
| input phase margin, high range, 10 pF (deg)    | 53.75  | 53.66     | 53.79    | 55.00           | 55.79           |
| input phase margin, low range, 10 pF (deg)     | 61.44  | 66.47     | 57.11    | 65.48           | 61.24           |
| wake (ns)                                      | 374.5  | 374.5     | 434.5    | 434.5           | 434.5           |

Every row is met. The extracted layout reads thd_lo about 0.8 dB worse
than the schematic (-58.42 and -57.44 dBc at tt and fast_hot), so the row
keeps 0.64 dB at fast_hot, and the phase margin of the high range at
10 pF about 3 degrees better (50.8 to 53.7 at tt). The stretch rows
acquisition_every_corner_aim (85 ns) and acquisition_10pf are met; the
design targets of 55 degrees (high range, 10 pF, 53.66 at slow_cold) and
-60 dBc for thd_lo are not. The locked rows read in the same run: held
error -0.107% to +0.175%, thd_hi -61.17 dBc at fast_hot, droop -0.097% at
worst, supply power 3.82 mW at tt, power-down 17.9 nA at fast_hot, 85 C,
model agreement 0.32 dB, acquisition_lo 41.2 ns at slow_cold, against
54.2 ns before the booster. The cascode margin of
signoff/camsi_schematic.toml reads 96.2 mV (M7, ff, 85 C, 3.0 V, low
range), and in the high range at ff, 85 C, 3.0 V IN sits 0.176 V above
M1's Vdsat at full scale.

The wrong-way step of R27, read from the acq records of the same run:
after a step from full scale to dark in hold, the output at the start of
the next track first moves the wrong way by 15.5 to 16.1 uA (62% to 64%
of I), with its peak 6.4 to 8.9 ns into the track, and is back within 1%
of I after 11.1 to 15.4 ns, the longest at ss, 85 C, 3.0 V. C(IN) moves
neither by more than 0.5 ns. The step is the charge that G3 and G5 share
with G1 at the track start; the faster loop takes it away in about 12 ns
where it took about 20, and no row judges it.

The corner crossings (the run of `make crossings`, 2026-12-25, on a copy
of commit cbc1b34, schematic) meet every row: input_pm_every_photodiode 48.64 degrees at
worst (fast_cold_high, high range, 10 pF; 35.4 before the booster),
thd_lo -57.43 dBc at worst (fast_wcs; -51.26 before), the 2 and 5 pF
acquisition 56.7 ns and 10 pF 63.4 ns at worst, wake 434.5 ns, the held
error -0.152% to +0.170% and the cascode margin 98.0 mV.

Planted faults. tests/faults/hold_load_on_track_phase.patch, now also
planted in signoff/camsi_every_corner.toml against
input_pm_every_photodiode, lowers the high range's 10 pF margins by 5 to
9 degrees to 46.23 degrees at worst (ss, 85 C, 3.0 V), above the row's
45, and acquisition_lo from 41.2 to 53.1 ns: it is a listed miss in both
configurations. tests/faults/range_select_inverted.patch no longer fails
function_typ: the low range's settings with the booster carry the high
range's 100 uA to within 1.57% at full scale (the row's limit is 2%). It
stays against function_typ as a listed miss (1.68% and 1.63% at fast_hot
and slow_cold, so function_corners misses it too; schematic, scratch runs
of 2026-12-25). held_error catches it (-1.58% against 0.5% at tt,
schematic), but planted there it reruns six error decks after the core's
extraction and took 412 s of CI (`make check` of 2026-12-25 on commit
68eb3dd, 31.0 minutes in all). The same patch is planted instead in
signoff/camsi_schematic.toml against cascode_saturation: on the low
range's bias the mirror's M7 leaves saturation, -79 mV against the row's
50 mV at tt in the high range, and the fault costs 55 s (`signoff run` of
that configuration on a copy of the tree, 2026-12-25).

.ci/run on a clean clone of commit 1f5e585 with an empty HOME took 28.7
minutes on 8 cores (174.9 CPU-minutes, 2026-12-25): camsi_core 53 s for
spec and 53 s for faults, camsi 761 s and 128 s, camsi_every_corner 430 s
and 135 s, camsi_schematic 51 s and 57 s. Its values tables of the four
configurations read as those of the runs in the working tree quoted
above. Against the run of commit 1a1b705 (entry 35) the faults of
camsi_every_corner take 114 s more, with the hold-load slip planted there,
camsi_schematic's new fault 57 s, and the spec runs of camsi and
camsi_every_corner 50 s and 54 s more; the cause of the last two was not
traced. Every corner of every row was run.

## 40 Drawn bias block and its settling row

camsi_bias is drawn by layout/camsi_bias.py in seven rows, each in its own
tie ring, with the follower xmxf in a well of its own on VXREF. The replica
units face and finger as the core units they copy. xmba2 is three 5/8 units
beside xmba1, xmbm1 three 0.8/0.4 units beside xmbm2, and the NSD diode two
6/4 halves around the replica's sink xrci, each ratio row with dummies at
both ends. In the high range VBNC comes from the diode xmbn1 at xmpb's
current, in the low range from the replica of MB and one MC1 unit, whose
density against the core's booster (xrb to xmb and xrbl to xmbl, 1:4) is
kept by equal finger widths; the replica's own current is set inside the
block by the 1:2 mirror of xrci on the NSD diode. The wire-estimate
capacitors of the schematic are gone.

The row on the block alone (signoff/camsi_bias.toml, benches/bias_settle.sp)
reads the current of one leg unit and one sink unit, loaded by every gate
that the bias nets drive in the core and camsi_out plus the core's extracted
wiring, 255 ns after EN against the mean over 4.5 to 5 us. With the first
landing's kick the high range read 2.17%, 1.18% and 3.71% (tt, slow_cold,
fast_hot, schematic) against a limit of 0.25%, and the low range 0.014% at
worst. VBPC stayed at VDD for about 70 ns, because NSD only rises once VBP
is a threshold below VDD, so the IREF diode's cascode was off while the
reference kept pulling VBP down, 0.45 V past its level at tt.

| Attempt                                             | tt     | slow_cold | fast_hot |
|-----------------------------------------------------|--------|-----------|----------|
| kick of 38 ns (xkdn 0.5/15) alone                   | 1.05%  | not run   | not run  |
| 1/6 kick on NSD, xkdn 0.5/15                        | 0.175% | 0.258%    | 0.222%   |
| 2/6 kick on NSD (xknsd), xkdn 0.5/17                | 0.060% | 0.082%    | 0.143%   |

The figures are the high range's, on the schematic (scratch decks and `sim`,
2026-12-25). The third was kept. Drawn, KDB carries about 70 fF of wiring,
which widened the kick and read 1.10% at tt, so xkdn is 0.5/11 in the drawn
block. `signoff run signoff/camsi_bias.toml` then reads 0.048%, 0.104% and
0.153% in the high range and under 0.001% in the low range, with zero DRC
errors and an LVS match. The schematic alone, without that wiring, reads
0.83%, 0.28% and 1.23% in the high range, so a configuration that simulates
camsi_bias from its schematic sees a kick that is too short. The kick is a
fixed width and its margin is about 0.1%.

Without xkvbp (scratch copy, schematic and drawing) the row reads 5.12% at tt
in the high range, against 0.048%. With the new kick, wake_lo reads 314.5 ns
at tt and the power-down current 17.97 nA at fast_hot, 85 C (`sim` wake and
pd of signoff/camsi.toml, bias schematic), against 374.5 ns and 17.9 nA.

## 41 Drawn output stage, clock driver and wake buffers

camsi_out is drawn by layout/camsi_out.py. The input pair stands ABBA in
5/1 halves between dummies, the loads and their copies in 1.5/0.6 halves
about one centroid, and the pass device over the pair, which keeps X
short. The 14 x 14 um MIM sits beside the PMOS group with GATE on
its top plate. Its row (signoff/camsi_out.toml, benches/out_band.sp) holds
V(X) - VXREF within 45 mV at OUT of 0.85 and 1.6 V, dark and full scale,
both ranges. X is fed from copies of M6/M7 with their degeneration and
cascodes on VBPM and from MC3 with the memory current below it, and VBA,
VBPM and VXREF come from diodes and the follower of camsi_bias's own
devices. The band is the 0.05% of I that the held-error budget gives the
regulated cascode over the held sample's largest sensitivity to X,
0.0011% of I a millivolt (core extracted, X moved by 50 mV in the core
bench, tt, high range; 0.0006% and 0.0004% at slow_cold and fast_hot). At
+45 mV it also leaves 50 mV of the 96 mV saturation margin of M7's
cascode. The drawn block reads -3.14, +3.14 and -4.58 mV at tt, slow_cold
and fast_hot, and with the input pair swapped +888.6 mV at tt (scratch
copy, schematic and drawing). A tail ten times weaker still reads -4.8 mV
(scratch run, schematic), because it does not move X's level; the
amplifier's speed and stability are judged by rgc_phase_margin and
acquisition in the whole circuit.

The first drawing of camsi_out ran the amplifier's inner nets along the
block's full width, and with every block extracted rgc_phase_margin fell
from 61.9 degrees (camsi_out on its schematic) to 50.95 degrees at
fast_hot in the high range (`sim` stb of signoff/camsi.toml on scratch
copies, 2026-12-25). Capacitors of the extracted sizes added to the
schematic gave 47.8 degrees, MIRROR's 37 fF alone 56.4 degrees, and X's
and GATE's wiring none of the loss, so the mirror pole and the load
diodes' poles had come down to the loop's crossover. camsi_out is now
drawn with its two diffusion channels facing each other across the tie
rings, so LEFT, RIGHT and MIRROR reach the loads on risers of about
12 um, and the load array stands over the output mirror, still about one
centroid, with the left copies in the middle. The inner nets carry 4 to
10 fF each (MIRROR 5 fF, LEFT 8 fF, RIGHT 10 fF), the block shrinks from
95.8 x 66.0 to 80.9 x 53.0 um, and the same stb run reads 62.5 degrees at
fast_hot and 64.6 and 68.3 degrees at tt in the high and low ranges.

camsi_clk is drawn with each NMOS under its PMOS and the PHIB path the
mirror image of the PHI path. The late and request nets of the two paths
swap heights between the two gate channels, so each net's extracted
wiring equals its twin's within 0.05 fF. The wiring of the long-L delay
stages (23 and 12.8 fF on the late and delay nets) doubles the gap: the
row clock_gap of signoff/camsi_clk.toml reads 4.09, 4.01 and 4.09 ns at
tt, slow_cold and fast_hot, against 2.2 ns on the schematic, which takes
about 2 ns more of each track and hold phase. The planted
phi_waits_on_phib_request closes it to 0.0007 ns at tt.

camsi_wake is drawn in the same way, the enable chain beside the range
chain, with range_b and range_buffered each on a gate track of its own so
that the planted swap still draws. Its row wake_edges times ENB, RHI and
RHIB from the midpoint of EN or RANGE until each is within 5% of the
supply of its rail, into copies of every gate that the three nets drive in
the core, camsi_bias and camsi_out plus the core's extracted wiring. It
reads 2.09, 2.41 and 1.93 ns at tt, slow_cold and fast_hot against 10 ns.
An RHI driver cut to 0.3/0.45 and 0.3/0.4 reads 11.87 ns, and the inverted
range select 99.5 ns (scratch copies, schematic and drawing, tt).

Both faults on these blocks now patch the drawing's size table as well as
the schematic and rebuild every GDS (build = "make gds"). Each was applied
to a clean copy, drawn, and matched in LVS against its patched schematic
before it was planted.


## 42 Whole circuit from five extracted blocks

signoff/camsi.toml and signoff/camsi_every_corner.toml now name the layout
of every leaf block, so each row of the whole circuit simulates all five
blocks extracted. The schematics hold no wire-load capacitors. The wiring
between the blocks, not drawn yet, is estimated in ip/camsi.spice for a
floorplan with the bias block above the core, the wake block at its right
edge, the clock driver under the switch channel and the output stage under
the core, each line at 0.08 fF/um of Metal2 or Metal3 (Magic's area and
fringe values of the kit), 4 to 40 fF a net. The figures below come from
`make check` of 2026-12-25 on commit 8571f7e and are set against those of
the regulated-input work (entry 39). The table lists every figure that moved
by more than a tenth of its margin, and its cause.

| Figure                                   | Before       | Now          | Cause |
|------------------------------------------|--------------|--------------|-------|
| clock_gap, five corners                  | 2.11 ns      | 4.01 ns      | wiring of the long-L delay stages in the drawn camsi_clk (entry 41) |
| wake_lo and wake_every_corner            | 374.5 to 434.5 ns | 374.5 ns at every corner | the kick on NSD in camsi_bias (entry 40) |
| offset_sigma_lo, tt, 30 samples          | 1.21%        | 1.13%        | every extracted netlist deals new draws (entry 36); the expected sigma was not fitted again |
| cascode_saturation (schematic)           | 96.2 mV      | 82.7 mV      | VBPM's 2.4/0.4 diode is three 0.8/0.4 units beside xmbm2 for matching; with one 2.4/0.4 device again the same bench reads 96.2 mV at ff, 85 C, 3.0 V (scratch run) |

The other rows moved by less: acquisition_lo 41.2 to 43.7 ns,
acquisition_every_corner 59.2 to 62.8 ns, acquisition_10pf 64.4 to 67.6
ns (the wider clock gap takes about 2 ns of each track; the rest was not
traced), held
error +0.175% to +0.161%, thd_hi -61.17 to -61.18 dBc, thd_lo -56.64 to
-56.67 dBc, input_pm_every_photodiode 53.66 to 54.11 degrees, power-down
17.9 to 15.4 nA, model agreement 0.32 to 0.29 dB, rgc_phase_margin 61.7 to
62.5 degrees (after the redrawn output stage, entry 41), power 3.82 mW.

The THD record now starts with its first hold ending 1.25 us after time
zero, 1.05 us after EN, instead of 2.5 us. The low range at fast_hot,
thd_lo's worst case, read -56.66 dBc with both leads (`sim` thd of
signoff/camsi_every_corner.toml on a copy with the shorter record), and the
sign-off run reads -56.67 dBc. This takes 1.25 us off each of the seven THD
runs of a sign-off, the longest decks.

`make check` took 30.5 minutes on 8 cores (198.9 CPU-minutes) with the
configurations one after another, against 26.5 minutes of its share in the
CI run of entry 39. The whole circuit's spec runs took 904 s and 464 s,
against 761 s and 430 s, and the drawn blocks' own configurations add
about 9 minutes of runs. Most of the whole circuit's time sits at the tail
of its run, where the model bench's THD deck runs alone for about 5
minutes. `make check` therefore runs the locked configuration in front and
the others in two chains beside it at a lower priority, so that they take
the idle cores.

The two-chain `make check` of commit 0a78e0c (2026-12-25; the drawing
functions moved into layout/drawing.py, every GDS unchanged) took 28.0
minutes on 8 cores, from the test and rule steps to the printed pending
list. The locked configuration's spec runs took 949 s and its faults 116
s; the drawn blocks' configurations ended 14 to 19 minutes into the run and
camsi_every_corner and camsi_schematic at 26 and 28 minutes. Every row's worst figure
in the three whole-circuit configurations and the five block
configurations, and each block's area, read from their reports, equals
that of the run on commit 8571f7e above, and so do the figures of the two
listed fault misses (55.1 ns and 1.85%).

.ci/run took 27.9 minutes on 8 cores (201.1 user and 1.4 system
CPU-minutes) on a clean clone of commit 547c00e with an empty HOME, and
ended green, within the 30 minutes aimed at, so no deck's settling was
shortened. Its eight configurations read the same worst figure of every
row as the `make check` above (their spec tables compared line by line).
The same run on a clean clone of commit cf1f828, after channel() and
lanes() of layout/drawing.py became one stacking loop (every GDS
XOR-identical, labels too), took 28.0 minutes (201.8 user and 1.4 system
CPU-minutes), ended with exit status 0 and read the same figures.
