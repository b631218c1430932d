# darlock

darlock sizes, draws and signs off injection-locked frequency dividers (ILFDs) for 24 GHz radar
front ends on IHP SG13G2. It is written for RF designers who size such dividers often and want
the layout, the LVS reference and the sign-off to follow from one YAML file of sizes. The first
macro is `ilfd2`, a differential npn13G2 divide-by-2 ILFD with tail injection and its own
bandgap. Its specification is signoff/ilfd2.limits.toml.

## Use

On a fresh machine of the project's kind, from the repository root:

    make run     # sets up .venv, builds every layout and netlist from designs/, runs signoff
    make test    # sets up .venv and runs the tests

`make run` writes the GDS to build/gds, the xschem schematics and symbols to build/xschem and
their netlists to build/netlist, and the tank's inductor3 model and the benches' mirror ratio
to build/spice, then runs `signoff run signoff/ilfd2.toml`. That command is the
sign-off step, and darlock has no sign-off command of its own. The command line alone is

    darlock size ilfd --fin 24e9 --ratio 2 --vinj 0.2 --itail 2m -o designs/ilfd2.yaml
    darlock lockscan designs/ilfd2.yaml --corners tt,ff,ss,slow_hot,fast_cold --fin 23e9:25e9:50e6
    darlock layout designs/ilfd2.yaml -o build
    darlock schematic designs/bgr.yaml -o build
    darlock schematic designs/bias.yaml -o build
    darlock top -o build
    darlock shield build/gds/ilfd2_core.gds
    darlock inductor designs/ilfd2.yaml --ac
    darlock pelgrom -o data/pelgrom.yaml
    darlock array -o data/array.yaml
    darlock size bgr --vdd 1.2 --ratio 8 --temp -40,125 --iref 250u -o designs/bgr.yaml
    darlock mc designs/bgr.yaml --runs 40 --seed 7

`darlock size ilfd` sizes the divider core from simulations of the kit's models at schematic
level, with the sense cell of designs/sense.yaml (`--sense`) in Minj's source: the inductor3 geometry, Minj, the coupling capacitor, the rppd load that sets the swing,
the fixed tank capacitor and the four band-select bits. It sizes on five points, the
specification's three corners and the range's frequency extremes `slow_hot` (ss, cap and hbt
wcs, res bcs, 125 C, 1.08 V) and `fast_cold` (ff, cap and hbt bcs, res wcs, -40 C, 1.32 V).
Minj is the width with the widest lock window at tt among those with headroom, and
the band puts every point near a calibration target that keeps fin - fin/48 to fin + fin/48
locked after a calibration at either end of the temperature range. The command then runs the
lock at those three inputs and searches both lock edges at each point and each forced k. It
runs the calibration at -40 C with lock at 125 C at the slow extreme, and the reverse at the
fast extreme, fits a2 from a DC sweep of the core and writes the YAML with its command line and
every figure. The run of *Sizing of the ilfd2 divider core* took about 19 min with `--jobs 7`
(528 ngspice runs, each in its own folder under build/size/ilfd with one thread and a fixed
seed). That note gives the choices and figures.

The command stops and writes nothing in these cases:

| refused | found | reason |
|---|---|---|
| a kit other than ihp-sg13g2 | before any run | darlock knows that kit only |
| `--ratio` other than 2 | before any run | only division by 2 is sized |
| `--fin`, `--vinj`, `--itail` or `--inductance` that is not a positive number | before any run | a frequency, drive, current or inductance must be above zero (an SI prefix such as 2m or 24G is read) |
| a `--k` that is not a number between 0 and 1 | before any run | it is a coupling of the tank's halves |
| a missing or garbled specification, or a corner that is neither in it nor an extreme | before any run | the corners come from signoff/ilfd2.limits.toml |
| `--corners` without tt, slow_cold, slow_hot and fast_cold | before any run | the edges are searched at tt, Minj's headroom is judged at slow_cold, and the band and the drift are sized on the extremes |
| an `--inductance` that takes the inductor search below the PCell's least inner diameter | inductor choice | the PCell would draw its least diameter instead |
| `--itail` outside the gate sweep of 0.3 to 1.1 V, or a core current that does not rise with the gate | bias runs | the gate bias is read off that sweep |
| no Minj of 4 to 30 fingers with headroom | width search | at the five points and at the crossing ss, hbt and cap wcs, res bcs, -40 C, 1.08 V, its gate for the sense voltage on Rs, with three sigma of its threshold and length, must stay 30 mV under the ceiling of the bias amplifier of designs/bias.yaml (`--bias`), the highest VB at which the amplifier holds SENSE within 1% of REF (review R33); the loop through the core must stay within 0.25 of the bias loop |
| no rppd load 4 to 16 um long that gives 350 mVpp at the point of least swing | load runs | the swing target lies outside the loads tried |
| a free-running frequency that does not fall as the tank capacitance grows, or a band select that adds none (or over 120%) of its capacitance when on | band placement | the band is placed on that fit, and such switches do not work |
| points further apart than 15 steps of 0.85% of 2fo | band placement | no four-bit band covers them |
| a least bit whose smallest plate steps more than 0.85% of 2fo | band placement | the band is planned with steps of at most 0.85%, below the 1% checked before writing |
| a fixed tank MIM below the least plate | band placement | the tank's own capacitance is too large, so a smaller `--inductance` is needed |
| a point that does not lock at twice its free-running frequency | edge search | each edge is bisected from there |
| a drift in which 2fo does not fall as the part warms | after the runs | the allowance of warming and cooling assumes it |
| a predicted edge outside a factor of 2 of the transient edge at tt | before writing | the documents' edge relation must hold on the sized core (review R3) |
| a point with no code within 0.5% of the calibration target after four band designs | before writing | the residue that the calibration target allows |
| a step over 1% between codes near a point's own | before writing | a larger step cannot keep every code within 0.5% |
| fewer than two spare codes above the top point | before writing | the wiring of the drawn top only adds capacitance |
| a written YAML that does not load as a design | writing | the partial file is removed |
| an ngspice run that fails, or a run whose output is short | any run | no figure is taken from it |

`darlock lockscan` runs the sized divider over a range of input frequencies at tt, ff
(fast_hot) and ss (slow_cold), or at any corner of the specification and the extremes slow_hot
and fast_cold by name. At each corner it first picks the band code whose free-running
2fo is nearest the YAML's calibration target, then runs one lock transient for each input. It
gives the lowest and highest locked input around 2f_free against the edges that the YAML's
fitted a2 and Vin predict, and bisects the tt edges to 10 MHz. A second decision, the output's
phase against fin/2 over 40 ns, is made just inside and just outside one tt edge. The table
goes to the terminal and to lockscan.csv, the plot to lockscan.png (`-o`, default
build/lockscan). A run that fails stops the command with its corner and frequency.
benchmarks/lockscan_speed.py measures the process pool's speed-up. doc/lockscan.md gives the
scan of the committed design.

`darlock schematic` draws the bandgap `bgr`, the bias cell `bias` or the sense cell `sense`
from its design (the YAML's `cell` says which) as an xschem schematic (build/xschem/CELL.sch)
and netlists it with xschem (build/netlist/CELL.spice). The netlist is checked against the
instance list of darlock/bgr.py, darlock/bias.py or darlock/sense.py, which is the one
description of the circuit. Every instance must be present with its nets in order, its model
and each parameter within 1e-9 relative, with m=1 only, no instance beside them and the cell's
ports in order (VDDA VREF IREF VSS; VDDA VCC IREF REF SENSE VB VSS; SENSE REF VSS). A failed
check removes the netlist of an earlier run, as `darlock layout` does for `ilfd2_core`. The
command refuses a design of another cell and a file that is not YAML, and then writes nothing.
`make layout` runs it on designs/bgr.yaml, designs/bias.yaml and designs/sense.yaml after the
divider. The sense cell is nine identical rppd units: eight in parallel are Rs in Minj's
source, with its Kelvin tap SENSE, and one is Rref, which carries IREF, so Rref is eight times
Rs whatever the rppd corner.

`darlock top` draws the macro top `ilfd2` from designs/ilfd2.yaml, designs/bgr.yaml and
designs/bias.yaml (`--core`, `--bgr`, `--bias`) and the sense cell that the core's YAML names:
a symbol for each of the four cells, the kit's inductor3 with the design's geometry between
OUT_P, OUT_N and the centre tap on VCC, and the ports VCC VDDA VSS INJ_P INJ_N OUT_P OUT_N CAL0
to CAL3 VREF. It netlists the top with xschem and checks it as above, and writes the tail's
ratio to IREF, Rref over Rs, to build/spice/ilfd2_bench.inc for the benches. It refuses, and
writes nothing, a design that does not load, a core with Mtail or without four band bits, a
bias cell whose replica is not a finger of Minj, and a sense cell whose Rref over Rs is not the
core's sized tail over the bandgap's sized IREF within 2% (8 for 2 mA over 250 uA; 7 and 9 are
refused). doc/bias.md gives the bias and sense cells and their figures.

`darlock shield` is our own layout check. It follows the net of each injection port through its
coupling capacitor to the gate and fails on any stretch of that wire over 1 um long that lacks
grounded metal under it or beside it (within 2 um). Metal within 1 um of a MIM plate, a gate or a
transistor's diffusion is a device terminal and is not judged. signoff does not look for this.

`darlock inductor` models the kit's centre-tapped `inductor3` from the polygons its PCell
draws: the two halves, their coupling k and the centre-tap lead from partial inductances, with
skin-depth resistance and oxide and substrate branches. It prints L_diff, L_half, k and
Mohan's figure for the design's `tank_inductor`, or for `--w --s --d --turns`, and with `--ac`
the ngspice AC run of the written subcircuit (L and Q at 12 GHz, self-resonance, k). It
refuses odd turn counts, which the PCell draws with the outer turn open. doc/inductor.md
gives the model, its assumptions and figures.

`darlock pelgrom` measures Pelgrom coefficients of sg13_lv_nmos and sg13_lv_pmos pairs on the
kit's mismatch models and writes data/pelgrom.yaml. `darlock array` runs the bandgap's 1 + 8
HBT units alone with the kit's HBT mismatch, finds the HBT share of VREF's spread against the
instances of an eight-unit unit (M), the single unit's instances as a multiple of M (`--single`,
S = M, 2 M and 3 M by default) and the branch ratio (k), and writes to data/array.yaml the
point with the fewest placed instances (dummies and start-up sense included) whose share, by its
upper 95% bound over the runs, is within 0.30%, that stays within the budget of 150 instances
and keeps 10 nA in each group instance at -40 C. It also compares dVbe at the chosen currents
with dVbe at ten times them at 125 C. No point within the share, the budget and the 10 nA floor
holds that check within 0.1%, so the command takes the one with the least check figure, says
UNMET and records the miss in the file. It writes nothing when no point holds the share, the
budget and the floor, or when a single unit can't be placed symmetric about both axes.

`darlock size bgr` sizes the bandgap on that array: the R1 branch's PMOS and its copy in the R3
branch from the measured PMOS coefficient and the mirror's gm/Id, the first amplifier's input
pair from the measured NMOS coefficient, the rppd segments from the ideal core of the array
study, and R1 tuned on the whole circuit for equal VREF at both ends of `--temp` at tt. With `--iref`
it gives IREF's copy as many mirror fingers as carry that current at tt (56 for the bias
cell's 250 uA), from an operating point of the tuned circuit. It then
runs the study: the box TC at the three corners and four crossings, the spread over `--runs`
mismatch samples with each group's share, the start-up after a 10 us ramp (at each corner, over
the samples at slow_cold and with a forced amplifier offset of each sign), the mirror's copy
error over the tail node's range, and the phase margin of both amplifier loops at the three
corners, at 1.2 and 1.32 V with slow_cold's process and temperature and at 1.08 V with
fast_hot's, and over the samples at each loop's worst point. It prints each figure, marks those
over their limits UNMET, and writes the design with its command line and figures, unless a loop
holds less than 45 degrees somewhere: then it names each such point and loop and writes
nothing. It refuses a non-positive supply, a
ratio whose array study is not given, a kit other than ihp-sg13g2 and a missing or garbled
array or coefficient file, and writes nothing then. `darlock mc` gives VREF's mean and
sigma/mean over mismatch samples of a bgr design at tt, with every group's mismatch and with
each group's alone (HBT, amplifier, mirror, resistors and the rest), with a CSV and a histogram
in build/mc. Each ngspice run has its own folder, one thread and its own seed, and the runs share
the cores. doc/mismatch.md gives the measured coefficients and the array study, and
doc/bgr_sizing.md the bandgap.

signoff holds the bandgap's rows on `bgr` through three ngspice decks in benches/: `tc` sweeps
temperature from -40 to 125 C and prints the box TC, `vref` prints the operating point's VREF
for the 40 mismatch samples of vref_spread, and `startup` ramps VDDA from 0 V in 10 us and prints
VREF's error at 50 us against the operating point. benches/bgr_figures.py, the post script of tc
and startup, turns the decks' tables into those figures, and fails with no figure on a missing
or garbled table, a ramp that stops early or an operating point with the HBTs off (review R9).
The project's own row `vref_startup_mismatch` in signoff/ilfd2.toml runs the startup bench over
40 mismatch samples at slow_cold, and `vref_startup_supply` runs it at every corner at 1.08,
1.2 and 1.32 V (review R25). The command bench `loop` (benches/loop.py with the fixture
benches/loop_bgr.sp, on darlock/loop.py) cuts the netlist of `bgr` at the mirror gate pg and at
the cascode gate cg, keeps both DC paths, and prints each loop's phase margin by Middlebrook's
double injection; the own row `vref_loop_margin` holds both at 45 degrees or more at every
corner at 1.08, 1.2 and 1.32 V. The bench takes the fixture and the nets as arguments. A net
INSTANCE.PORT cuts a port of a cell inside the fixture's, with everything outside that cell on
the load side: the bench `bias_loop` (fixture benches/loop_bias.sp) cuts the bias cell's VB in
the macro that way, and the own row `bias_loop_margin` holds it at 45 degrees or more at the
same points. The planted fault `array_emitters` gives the single unit's
instances two emitters each and must fail vref_tc. doc/bgr_benches.md gives the benches'
figures, the fault and a probe of the same change on one of the eight units
(doc/runs/emitters_probe.sh, outside CI).

signoff holds the bias rows on the schematic of `ilfd2` through two more decks.
`bias` (benches/bias.sp) takes the macro's operating point with the injection at zero and
prints the tail error against Rref over Rs times IREF, read from a second `bgr` beside the
macro with its IREF drain at the voltage of the macro's own IREF node; the own row
`tail_current_mismatch` holds it within 5% over 40 mismatch samples at tt and at slow_cold (reviews R13, R32). `vcc_late` (benches/vcc_late.sp) steps VCC
up 50 us after VDDA's ramp, and the own row `bias_vcc_late` holds the peak current into VCC
within 3 mA (R15, R23). benches/bias_figures.py is the post script of both and fails with no
figure on a missing or garbled table, a run that stops early, a bandgap with its HBTs off, a
ratio of Rref over Rs that is not above 1, or a sense voltage more than 10% from REF's, which
the loop does not hold.

Developers keep the locked specification in step with `make lock`, which copies it from the
shared lock. The pending list signoff/pending is the project's own narrowed copy and is not
overwritten.

## Tools

The project needs these on PATH, with the kit `ihp-sg13g2` under `$PDK_ROOT`:

| tool | used for |
|---|---|
| `signoff` | the sign-off: drc, lvs, pex, spec and the planted faults |
| xschem | netlists the schematics, which are the LVS references |
| Magic | generates the MOS, rhigh and MIM cells; extraction in signoff |
| Netgen, KLayout | run by signoff for LVS and DRC; KLayout's SG13_dev PCells give the npn13G2 |
| ngspice | simulation, through signoff and spicelib, and the inductor model's AC check |
| python3 (3.11), make, patch | the package, the build, the fault patches and the benches' post script (standard library only); `make setup` installs numpy, scipy, sympy, jinja2, spicelib, klayout, matplotlib and tqdm into .venv |

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that all
that failed is on signoff/pending, which CI prints after every run.

## Device cells

klayout.db places and wires the device cells of `ilfd2_core`. Each comes from the generator
that passes the kit's deck once placed and wired:

| device | generator | note |
|---|---|---|
| sg13_lv_nmos (Minj, Mdummy, band-select switches) | Magic, `magic::gencell sg13g2::sg13_lv_nmos` | no guard ring; gates strapped on Metal1 below, Via1 and Metal2 on the drains only; the OUT_N side's switches mirrored |
| rhigh (gate bias) | Magic, `magic::gencell sg13g2::rhigh` | `bar 0` (CntB.h1); nSD and EXTBlock added over the pSD and SalBlock, which Magic does not write |
| rppd (load resistor) | Magic, `magic::gencell sg13g2::rppd` | `bar 0`; EXTBlock added over the pSD and SalBlock, which Magic does not write |
| cap_cmim (coupling, tank, band select) | Magic, `magic::gencell sg13g2::cap_cmim` | `wmin` and `lmin` 1.6 um in place of Magic's 2 um; a smaller plate is refused, because Magic then puts its TopVia1 off the MIM (MIM.h) |
| npn13G2 (Q1, Q2) | the kit's SG13_dev PCell in KLayout | Magic's npn13g2 fails the kit's deck |

Each output's band-select capacitors stand on its tank capacitor, and a TopMetal1 spine along
their inner edges joins the top plates, the collector and the load resistor and leaves the cell
at the top. The switches sit between the two columns with CAL0 to CAL3 running across, and the
load resistor lies above them on the centre line, so the two outputs are mirror images above the
pair. Minj's source leaves the cell on its own pin SENSE at the lower edge, left of VB. It
carries the whole tail, so it is strapped on Metal1 over the source bus and runs down the coupling
capacitors' gap as a Metal2 to Metal4 stack 1.9 um wide. Mdummy's source and drain stay on VSS.
The source strips that Magic draws on each of Minj's fingers are 0.3 um of Metal1, and each
carries its share of the tail, above the kit's current density for Metal1 (signoff/pending,
`darlock:case:minj_source_density`).

`darlock layout` runs Magic in batch once for each distinct device, reads the GDS it writes
into klayout.db and drops Magic's terminal labels, which would join nets once the cell is
flattened. The substrate ties are the ptap rings that darlock draws around each group of
devices. Magic's npn13g2 (nx 4), written to GDS alone and run through `signoff run --only
drc`, failed NBL.a, NBL.b, NBL.e, NBL.f, nSDB.c, nSDB.e and CntB.h1 (run of 2026-12-22 with
Magic 8.3.629), so the pair keeps the PCell.

## Status

`ilfd2_core` (the pair, Minj and Mdummy, the coupling and tank MIM capacitors, the gate-bias
resistors, the load resistor and the four-bit band select on each output) is drawn, and passes
drc, lvs and pex in signoff. Minj carries the whole tail and the core has no Mtail, so `darlock
layout` refuses a design with a tail section. Minj's source is the core's port SENSE, into the
sense resistor Rs of the tail regulation, and every bench of the sizing has the sense cell
there. The model of the tank's inductor3 is written for the design's geometry, and the mismatch
that the bandgap is sized from is measured. The sizes in designs/ilfd2.yaml are written by
`darlock size ilfd`, whose lock study is at schematic level (doc/ilfd_sizing.md), and `darlock
lockscan` scans it (doc/lockscan.md). The bandgap `bgr` is sized by `darlock size bgr` and
exists as a schematic (doc/bgr_sizing.md). It has no layout yet, so signoff holds its tc, vref
and startup rows and the own loop and supply rows on the schematic. There vref_tc is met at the
corners without mismatch, and the startup, loop and supply rows are met; vref_spread is met at
tt and fast_hot and fails at slow_cold. The fault `array_emitters` is caught there
(doc/bgr_benches.md). The bias cell, the sense cell and the macro top `ilfd2` exist as
schematics (doc/bias.md), and signoff meets the tail error over 40 mismatch samples (worst
1.17%), the bias loop's margin and the VCC step on them. The layouts of bgr, bias, sense and the
top and the divider's benches are not built yet. Each is a row of signoff/pending.
