# CAMSI

CAMSI is a switched-current track-and-hold on IHP SG13G2 for the monitor
photodiode of a burst-mode laser transmitter. It tracks the photocurrent while
CLK is high and holds it while CLK is low, so the power-control loop reads a
held current between bursts. Every device is an sg13_hv transistor or a kit
passive, on one supply of 3.0 to 3.6 V, from -40 to 85 C.

The core is the clock-feedthrough cancellation cell of the thesis
Clock-Feedthrough Cancellation Technique for Current-Mode T/H Circuits
(section 3.2.4). Identical switches load a memory pair M1/M3 and a
double-width M5, and the PMOS mirror M6/M7 subtracts their currents, so the
first-order term of the injected charge cancels in the held output. The
photodiode enters at M1's drain, the source of M1's cascode, so its 2 pF stays
off the memory gate G1. M1 and M3 are two units and M5 four, drawn about
one common centroid, and each mirror unit has a PMOS in deep triode in its
source, which lowers the mirror's share of offset. The input legs and M1's
cascode meet at a node H. In the low range an NMOS source follower drives G1
from H, so the charge that G3 and G5 share with G1 at each track start
returns through the follower and not through the input loop, and the loop
is compensated on H by a capacitor behind a small resistance. In the low
range a common-source booster MB drives the gate of M1's cascode from IN,
which moves the photodiode's pole out by the booster's gain, and its
replica in camsi_bias sets the cascodes' gate VBNC, so that M3's drain
follows IN over the corners. In the high range the booster is off and H
joins G1. Bias, clock driver, regulated-cascode output and wake network
are plain. Every block is drawn (layout/camsi_*.py) and signed off on its
own, and the whole circuit is simulated from the five extracted layouts,
with only the wiring between the blocks estimated (ip/camsi.spice).

```
              IREF        RANGE  EN              CLK
                |           |     |               |
           +----v-----+  +--v-----v---+       +----v-----+
           |camsi_bias |<-+ camsi_wake +------>| camsi_clk|
           +----+------+  +-----+------+       +----+-----+
   VBP VBPC VBPM VBN VBNC VBNS  | ENB RHI RHIB      | PHI PHIB
   VBA VXREF    |               |                   |
                |               |                   |
  IN ---------->+---------------v-------------------v----+
  photodiode    | camsi_core: input legs, M1..M7, dummies |
                +-------------------+---------------------+
                                    | X, OUT sink legs
                              +-----v-----+
                              | camsi_out |-----> OUT  next stage
                              +-----------+
```

## 1 Results

The table below holds the worst figure of each row of the specification over
the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff,
3.6 V, 85 C). Every block is simulated from its extracted layout, and only
the wiring between the blocks is estimated. Every figure comes from the
sign-off run `make check` of 2026-12-25 on commit 8571f7e
(`signoff run signoff/camsi.toml`), and the `make check` of commit 0a78e0c,
with every GDS unchanged, read the same figures; its per-corner values are
in build/signoff/camsi/spec/values.csv after a run.

| Row                         | Limit           | Worst figure | Where                        | Source              |
|-----------------------------|-----------------|--------------|------------------------------|---------------------|
| function_typ                | at most 2%      | 0.087%       | tt, low range                | extracted           |
| function_corners            | at most 2%      | 0.161%       | fast_hot, high range         | extracted           |
| thd_hi                      | at most -50 dBc | -61.2 dBc    | fast_hot                     | extracted           |
| held_error                  | within 0.5%     | +0.161%      | fast_hot, high range         | extracted           |
| offset_sigma_lo             | at most 1.5%    | 1.13%        | tt, 30 samples               | extracted           |
| droop_lo                    | within 0.5%     | -0.097%      | slow_cold at 85 C            | extracted           |
| acquisition_lo              | at most 100 ns  | 43.7 ns      | slow_cold                    | extracted           |
| wake_lo                     | at most 500 ns  | 374.5 ns     | slow_cold                    | extracted           |
| power_hi                    | at most 5 mW    | 3.82 mW      | tt                           | extracted           |
| rgc_phase_margin            | at least 45 deg | 62.5 deg     | fast_hot, high range         | extracted           |
| input_phase_margin          | at least 45 deg | 74.3 deg     | slow_cold, high range        | extracted           |
| model_thd_agreement         | at most 3 dB    | 0.29 dB      | tt                           | model against extracted |
| thd_hi_stretch (stretch)    | at most -60 dBc | -61.2 dBc    | fast_hot                     | extracted           |
| powerdown_stretch (stretch) | at most 100 nA  | 15.4 nA      | fast_hot at 85 C             | extracted           |

These are the worst figures over the three corners. In the high range the
THD fails the -60 dBc stretch goal at ss, 3.0 V, 85 C, a crossing outside
them.

The offset's expected sigma, fitted from each device's own draws, and the
30-sample figures of seeds 1 to 4 are in design notes section 36, taken
with only the core extracted; they were not fitted again with all five
blocks drawn. Two planted faults of this configuration are listed misses
in signoff/pending: the hold-load slip and the inverted range select, each
with its figures; the inverted range select is caught instead by
wake_edges of signoff/camsi_wake.toml and by the cascode margin row of
signoff/camsi_schematic.toml, where M7 leaves saturation.

Seven configurations of the project's own go with it. Each drawn block has
one, which checks its layout (zero DRC errors, an LVS match, extraction)
and holds one row on the block alone, fed from real sources with real
edges and loaded with the gates and wiring it drives in the whole circuit,
at the three corners. The blocks' areas are the LVS figure of each run.
Figures from the same sign-off run:

| Configuration            | Row on the block alone                                        | Limit          | Worst figure | Where | Area (um2) |
|--------------------------|---------------------------------------------------------------|----------------|--------------|-------|-----------:|
| signoff/camsi_core.toml  | core_held_error, the core with the bench's own bias            | within 0.5%    | -0.253%      | slow_cold, high range | 52,544 |
| signoff/camsi_bias.toml  | bias_settle_255ns, leg and sink unit current 255 ns after EN against settled | at most 0.25% | 0.153% | fast_hot, high range | 37,374 |
| signoff/camsi_out.toml   | out_x_band, V(X) - VXREF at OUT of 0.85 and 1.6 V, dark and full scale | within 45 mV | -4.58 mV | fast_hot, low range | 4,292 |
| signoff/camsi_clk.toml   | clock_gap, both non-overlap gaps into the switches' gate load   | at least 1 ns  | 4.01 ns      | slow_cold | 3,621 |
| signoff/camsi_wake.toml  | wake_edges, ENB, RHI and RHIB within 5% of their rail after EN and RANGE | at most 10 ns | 2.41 ns | slow_cold | 970 |
| all five                 |                                                               |                |              |       | 98,800 |

Each of these configurations signs off (SIGNOFF PASS). The band of
out_x_band is the regulated cascode's share of the held-error budget,
0.05% of I, over the held sample's 0.0011% of I a millivolt of X (design
notes, section 41). The five blocks are shown at one scale in
doc/camsi_blocks.png. signoff/camsi_schematic.toml keeps the whole circuit
on its schematic, where device probes exist, and holds every cascode and
the device under it, the input booster and its load among them, at least
50 mV above Vdsat at dark and full scale in both ranges, at the three
corners and at ff, 85 C, 3.0 V; a unit that the range leaves without
current is listed as off. The worst margin is 82.7 mV, on the mirror's M7
at ff, 85 C, 3.0 V in the low range (same sign-off run, SIGNOFF PASS).

signoff/camsi_every_corner.toml holds the track loop and the clock driver
to rows of CAMSI's own, beyond the specification, at five corners: the
three above and the two crossings at 85 C and 3.0 V, slow_hot_low (ss,
wcs) and fast_hot_low (ff, bcs), where acquisition and wake are slowest.
cpd is the photodiode's capacitance; rows marked aim are the design
targets inside each limit. Figures from the same sign-off run, all five
blocks extracted:

| Row                                 | Limit            | Worst figure | Where                               |
|-------------------------------------|------------------|--------------|-------------------------------------|
| acquisition_every_corner, cpd 2 pF  | at most 100 ns   | 60.9 ns      | slow_hot_low (43.7 to 60.9 ns)      |
| acquisition_every_corner, cpd 5 pF  | at most 100 ns   | 62.8 ns      | slow_hot_low (45.1 to 62.8 ns)      |
| acquisition_every_corner_aim (stretch) | at most 85 ns | 62.8 ns      | slow_hot_low, 5 pF                  |
| acquisition_10pf (stretch)          | at most 100 ns   | 67.6 ns      | slow_hot_low (48.7 to 67.6 ns)      |
| input_pm_every_photodiode           | at least 45 deg  | 54.1 deg     | slow_cold, high range, 10 pF (low range at least 57.0 deg) |
| input_pm_every_photodiode_aim (stretch) | at least 55 deg | 54.1 deg, unmet | slow_cold, high range, 10 pF   |
| wake_every_corner                   | at most 500 ns   | 374.5 ns     | every corner                        |
| wake_every_corner_aim (stretch)     | at most 450 ns   | 374.5 ns     | as above                            |
| thd_lo                              | at most -56 dBc  | -56.7 dBc    | fast_hot (-57.6 dBc at tt, -58.8 dBc at slow_cold) |
| thd_lo_aim (stretch)                | at most -60 dBc  | -56.7 dBc, unmet | fast_hot                        |
| clock_gap                           | at least 1 ns    | 4.01 ns      | slow_cold                           |

The configuration ends SIGNOFF OPEN on its one listed fault miss: the
hold-load slip planted against input_pm_every_photodiode takes it to
45.7 degrees, above the row's 45 (signoff/pending). signoff/camsi.toml
ends SIGNOFF OPEN on its two. Every row is met; the two design targets
above stay unmet. With only the core extracted the same configuration read
acquisition up to 59.2 ns, wake up to 434.5 ns and clock_gap 2.11 ns;
the drawn clock driver's delay wiring doubles the gap, and the bias
block's new wake kick shortens the wake (design notes, sections 40 to 42).
Before the input booster it read, with the core extracted (the CI run of
commit 49484d8), acquisition 54.2 to 70.9 ns with 2 pF and 79.7 to 102.7
ns with 5 pF, 108.6 to 145.6 ns with 10 pF, thd_lo -50.8 to -52.5 dBc and
the input phase margin 42.2 degrees at worst (sections 37 and 38). On the
schematic, the run of `make crossings` of 2026-12-25 on a copy of commit
cbc1b34, before the blocks were drawn, meets every row at the three
corner crossings, with input_pm_every_photodiode at 48.6 degrees at worst
(ff, -40 C, 3.6 V, high range, 10 pF) and thd_lo at -57.4 dBc at worst
(section 39).

The model in camsi/model.py writes each held sample as the photocurrent seen
through a track delay that follows the level, plus a static polynomial,
settling, droop and noise. Its parameters come from the command bench model
of signoff/camsi.toml, which runs its own decks on the same cells and the
THD testbench. At tt the model's THD reads -62.84 dBc against -63.13 dBc on
the transistors with all five blocks extracted (row model_thd_agreement,
0.29 dB, `make model CORNER=tt,slow_cold,fast_hot` of commit 782bb60 on
2026-12-25), and the same run reads 0.28 and 0.21 dB apart at slow_cold and
fast_hot. On 1024-sample records at 441.4 kHz, `make long` on those fits
gives SFDR 63.9 dB, THD -63.0 dBc, SNR 51.8 dB and ENOB 8.3 at tt (model). The
model's noise, 91.7 nA rms at tt in the same `make model`, is an estimate,
because ngspice has no periodic noise analysis and its devices are silent
in transient. It is the track-phase output noise from .noise integrated to
the track response's noise bandwidth, plus the sampled kT/C of G3 and G5.
The model is the high range's; the same fit prints the low range's
track-phase noise, with the input booster running, to the same band:
34.6 nA rms at tt, 0.14% of the low range's 25 uA (estimate from .noise,
all blocks extracted, same `make model`). The datasheet
(doc/datasheet.md) gives these figures at each corner.

## 2 Pins

The top cell camsi in ip/camsi.spice has the following pins.

| Pin   | Direction | Level                  | Function                                          |
|-------|-----------|------------------------|---------------------------------------------------|
| VDD   | supply    | 3.0 to 3.6 V           | single supply                                     |
| VSS   | supply    | 0 V                    | ground and substrate                              |
| IREF  | input     | about VDD - 1.2 V      | 25 uA drawn out by the system's reference sink; held at VSS while EN is low |
| IN    | input     | 0.6 to 0.9 V, set by CAMSI | photocurrent into the pin, 0 to I             |
| OUT   | output    | 0.85 to 1.6 V          | held current out of the pin, 0 to I               |
| CLK   | input     | CMOS at VDD, 4 MHz     | high tracks, low holds                            |
| EN    | input     | CMOS at VDD            | low powers down, high wakes                       |
| RANGE | input     | CMOS at VDD            | low sets I = 25 uA, high sets I = 100 uA          |

RANGE is set while EN is low. A change of RANGE while EN is high joins or
parts the idle input and sink units' gates from the bias lines VBP and VBN,
and no bench covers the recovery from it (doc/design_review.rst, T8).

IN is held by CAMSI, not by the system: the input booster sets it at its
own Vgs in the low range, 0.61 to 0.80 V, and in the high range it sits
0.69 to 0.86 V, at least 0.13 V above M1's Vdsat at full scale, over the
corners of signoff/camsi_schematic.toml and at ss, 85 C, 3.0 V (saturation
bench, schematic, make check of 2026-12-25 and a scratch run at ss, 85 C,
3.0 V).

The OUT range is the compliance of the sink stack below OUT and of the
regulated-cascode pass device above it, with 50 mV kept on every device at
every corner and at ff, 85 C, 3.0 V, where both ends are tightest.

## 3 Use

The machine must hold the tools below. The project names none of their
paths, and takes PDK_ROOT and PYTHON_EXE from the environment.

| Tool                       | Found as                                           |
|----------------------------|----------------------------------------------------|
| ngspice, Magic, netgen     | `ngspice`, `magic` and `netgen` on the path        |
| KLayout's Python           | $PYTHON_EXE, a python3 that imports klayout.db     |
| IHP SG13G2 kit             | $PDK_ROOT/ihp-sg13g2                               |
| sign-off command           | `signoff` on the path                              |
| Python 3.11 or later       | `python3` on the path, with its venv module        |

A newcomer starts with the two commands below, from the project's root.

```
make typ RANGE=hi
make check
```

The first command on a fresh clone makes the virtual environment .venv from
requirements.txt and draws the five blocks into build/gds/, the kit's PCells
through $PYTHON_EXE and each block through its own script in layout/, which
share the helpers of layout/drawing.py. Later commands reuse both. The
environment is updated when requirements.txt changes, and a block is drawn
again when its script, layout/drawing.py or layout/pcells.py changes. Every
Python step runs in .venv, and .venv/bin leads the path of the sign-off runs
because the benches' post commands call python3. `PYTHON=` on the command
line runs the steps with another interpreter and leaves .venv alone. A
target that needs PDK_ROOT or PYTHON_EXE stops with a message naming the
variable when it is not set.

The table below gives what each command does and what it prints at its end.

| Command             | What it does                                                          | Ends with |
|---------------------|-----------------------------------------------------------------------|-----------|
| `make typ RANGE=hi` | runs the whole circuit at tt (RANGE=lo for the 25 uA range) and plots input, output and held samples | `wrote build/typ/typ.png` |
| `make check`        | pytest and the rule check of every block, then `signoff run` on every configuration in signoff/ except the limits files, the drawn blocks' own beside the whole circuit's | the rows of signoff/pending, printed under `== signoff/pending` |

Each sign-off run of `make check` is headed by a line `== signoff run` with
its configuration, and its last line is the verdict (SIGNOFF PASS, SIGNOFF
OPEN or SIGNOFF FAIL). signoff/camsi.toml runs in front; the other
whole-circuit configurations (camsi_every_corner, camsi_schematic) run one
after the other beside it at a lower priority, and so do the five drawn blocks'
in a second chain. Their logs are printed after the lead's run. `make
check` exits with 1 when any run fails.

.ci/run took 28.0 minutes on 8 cores (203.2 CPU-minutes) on a clean clone
of commit cf1f828 with an empty HOME on 2026-12-25, with all five blocks
extracted, and ended green with exit status 0 (27.9 minutes on commit
547c00e before it, whose GDS are the same): camsi and camsi_every_corner SIGNOFF OPEN on
their listed fault misses only, the six others SIGNOFF PASS. Every row's
worst figure of the eight configurations equals that of the `make check`
that the tables above quote. The lock check reads not applicable there,
because a clone outside the project's tree has no ../shared/lock. With only
the core extracted it took 28.7 minutes (commit 1f5e585), and before the
input booster 23.6 to 26.2 minutes (doc/design_notes.md, sections 35, 39
and 42).
`make layout` makes the kit's PCells and draws every block again whether or
not a script changed, plots the core into doc/camsi_core_layout.png and the
five blocks at one scale into doc/camsi_blocks.png, each stamped with the
commit (layout/plot.py), checks LU.b and the wide-line metal spacing on
every block, extracts the core and prints its memory-gate capacitances.

The following targets are run by hand and their results recorded in
doc/design_notes.md.

| Command                   | What it does                                                    |
|---------------------------|-----------------------------------------------------------------|
| `make tables`             | sweeps the sg13_hv devices into tables/                         |
| `make corners`            | runs every bench of signoff/camsi.toml at the three corners     |
| `make crossings`          | signs off crossings/camsi_crossings.toml, the corner crossings  |
| `make mc CORNER=slow_cold` | runs the offset row's 30 mismatch samples at one corner (tt by default) |
| `make offset_fit`         | fits the offset row's expected sigma at tt and each matched group's share from every device's own draws |
| `make loop CORNER=tt`     | fits the input loop's time constants in track, low range, at 0.5, 2, 5 and 10 pF of photodiode |
| `make model CORNER=tt,slow_cold,fast_hot` | fits the model at each corner given (tt by default) into build/model/ |
| `make long`               | runs 1024-sample records on every fitted model and prints SFDR, THD, SNR and ENOB |
| `make datasheet`          | writes doc/datasheet.md and its curves after `make check`, `make model` and `make long` |

`make datasheet` also runs the power-down bench over temperature and the
acquisition and wake benches into build/datasheet/, again only when a deck,
a netlist or the GDS has changed, and stops with the name of any input that
is missing. requirements.txt pins numpy, matplotlib, Pillow, pytest, gdstk,
klayout and spicelib (which reads the ngspice raw files). `.ci/run` stops
with a list of the tools above that are missing, installs make and Python's
venv module with apt when they are absent, and runs `make tables`,
`make layout` and `make check`, which make .venv from the same file.

The project needs the sign-off command `signoff`, which is installed on the
machine and is not part of this repository. Only a run whose last line is
SIGNOFF PASS is signed off. While rows or parts stay open in signoff/pending,
the run ends with SIGNOFF OPEN.

CAMSI holds no synthesised logic. The kit's standard cells are thin-oxide
1.2 V devices and every CAMSI device must be sg13_hv, so the non-overlap
clock, enable gating and range select are hand-drawn hv CMOS gates inside
camsi_clk and camsi_wake. The digital rows of the sign-off (Icarus reset
test, OpenROAD flow) have nothing to judge. The planted logic fault inverts
the range select in camsi_wake (tests/faults/range_select_inverted.patch),
in its schematic and drawing alike. wake_edges of signoff/camsi_wake.toml
and cascode_saturation of signoff/camsi_schematic.toml catch it, while
function_typ of signoff/camsi.toml does not (a miss listed in
signoff/pending).

Six planted faults in tests/faults/ are applied by the sign-off to copies
of the project, each patching the drawing of its block, all but the LVS
fault its schematic too, and drawing every block again: the G5 gate of one memory unit
drawn on G3 (caught by LVS) and the G5 dummy drawn at full width (caught
by core_held_error, and seen by the model as an offset of +1.32% at tt,
from `signoff sim` of the model bench on a patched copy of 2026-12-24,
doc/design_notes.md, section 21) in signoff/camsi_core.toml; the hold load
switched by the track phase (judged by acquisition_lo, which no longer
catches it now that the follower drives G1, a miss listed in
signoff/pending, doc/design_notes.md, section 34), the follower's sink
enabled in the wrong range (caught by function_typ) and the inverted range
select in signoff/camsi.toml; the inverted range select again in
signoff/camsi_wake.toml and signoff/camsi_schematic.toml; and a PHI
request that waits on the PHIB request instead of its delayed edge
(caught by clock_gap) in signoff/camsi_clk.toml and
signoff/camsi_every_corner.toml. The datasheet (doc/datasheet.md) lists
what caught each in the last sign-off run.

## 4 Repository

The repository is laid out as follows.

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| ip/        | one hand-written SPICE subcircuit a block, and the top level       |
| layout/    | one gdstk script a block, their shared drawing helpers (drawing.py), the PCell maker, the rule and coupling checks, and the plot script |
| benches/   | one ngspice deck a row, model/ for the model's decks, parts/ for the photodiode, next stage, reference and staircase, blocks/ for block testbenches, and the model, long-record and plot scripts |
| camsi/     | the model and its fits, raw-file reader, held samples and clock edges, spectrum, THD and SNR, worst picks, readers of run logs, value tables and the pending list |
| tables/    | gm/ID and delay sweeps of sg13_hv devices and their generator     |
| signoff/   | sign-off configurations that `make check` runs, the locked limits and the pending list |
| crossings/ | the corner-crossing configuration, which `make crossings` runs outside CI |
| tests/     | pytest cases, tests/cases/ and the planted faults in tests/faults/ |
| doc/       | datasheet and its generator (datasheet.py), design review table, design notes, the core's layout plot (camsi_core_layout.png) and the five blocks at one scale (camsi_blocks.png) |
