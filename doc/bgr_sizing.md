# Bandgap sizing

`bgr` is the current-mode bandgap of `ilfd2`. It runs on 1.08 to 1.32 V and gives VREF near
0.3 V and a reference current IREF for the divider's bias cell, on the ports VDDA, VREF, IREF
and VSS. Its circuit is the instance list of darlock/bgr.py, which `darlock schematic` draws as
an xschem schematic. Its sizes are designs/bgr.yaml, written by

    darlock size bgr --vdd 1.2 --ratio 8 --temp -40,125 --iref 250u -o designs/bgr.yaml

on 2026-12-23 with `--jobs 7` (8 cores, one thread an ngspice run, work folder
/tmp/s34/size_bgr2, 1 min 58 s). Every figure below comes from that run and stands in the file,
unless another run is named. Against the design of issue 32 it has three changes, all made for
the bias cell (*Tail bias and the macro top*): `--iref` gives IREF 56 mirror fingers in place of
16, the start device Msb is 1/2 um in place of 0.15/5 um, and the benches' conditions put 1 fF
on every node. All are at schematic level on the kit's models. There is no layout of
the cell yet. The signoff benches of the cell and their figures are in *Bandgap benches in
sign-off*.

## Circuit

| block | devices | sizes | role |
|---|---|---|---|
| array | single unit of 20 npn13G2 (node na), eight units of 10 (node nb1), 44 dummies, sense device QS | Nx = 1 each, 145 instances, the 100 active ones in 10 rows of 10 | diode-connected units, dVbe between na and nb1 |
| core resistors | R1 (nb to nb1), R2a (na to VSS), R2b (nb to VSS) | rppd, w 2 um, R1 19 segments of 41.12 um, R2a 4 and R2b 64 segments of 41.434 um | R2b is k = 16 times R2a |
| mirror | MPA (na) and MPB (nb), gates on pg | MPA 16 fingers of 4.56/2.5 um, MPB one 36.08/19.78 um device of the finger's W/L | feeds the two core branches |
| first amplifier | NMOS pair on na and nb, PMOS loads, tail from nbias | pair 10.68/35.6 um, loads 12/13 um, tail 2/2 um | drives pg, holds na and nb equal |
| bias | MPT (one finger on pg) into the diode XMnb (nbias), standing PMOS XMps | XMnb 2/2 um, XMps 0.15/40 um | every tail is a 1:1 copy of nbias |
| R3 branch | MP3 (copy of MPB), cascode Mc3, R3 (VREF to VSS) | MP3 as MPB, Mc3 100/0.3 um in 10 fingers, R3 18 segments of 39.486 um | VREF near 0.3 V |
| reference current | MPR (copy of MPA), cascode McR, port IREF | MPR 56 fingers, McR as Mc3 | 248 uA at tt |
| second amplifier | NMOS pair on d3 and na, PMOS loads, tail, PMOS output stage XM6 with its NMOS sink XM7, Miller capacitor XCc2 | pair 4/4 um, loads 10/1 um, tail and sink 2/2 um, XM6 20/1 um in 2 fingers, XCc2 cap_cmim 20 x 20 um | drives the cascodes' gate cg so that d3 equals na |
| start-up | QS, PMOS mirror XMpd and XMpd2 into node s, pull-down XMpdn, Mst into na, Msb into nbias | mirror 4/1 um, pull-down 0.15/20 um, Mst 1/0.5 um, Msb 1/2 um | injects into na and lifts the amplifiers' bias until current flows in the HBTs |
| compensation | six cap_cmim from pg to VDDA | 72 x 72 um each, 46.7 pF in all | dominant pole of the first loop |

The cell holds 283 instances: 145 npn13G2, 105 rppd segments, 26 MOS instances of 75 fingers
and 7 cap_cmim.

The single unit carries k = 16 times the current of the eight units together, on twice their
unit's instances, so dVbe is VT ln(16 x 8 x 10 / 20) = VT ln 64 and the R1 current is PTAT. The
first amplifier holds na and nb equal. Branch A (the single unit and R2a) carries 16 fingers of
current and branch B (R1, the eight units and R2b) one finger's worth, because R2b is 16 times
R2a.

We copy branch B, not branch A, into the R3 branch. Branch B's current is what R1 and R2b set,
so a mismatch of MPB against MP3 reaches VREF one to one, while branch A's 16 fingers only move
the ratio k, which reaches dVbe through a logarithm. MPB and MP3 are therefore one large device
each (714 um2), and MPA keeps the small finger, 16 times. MPA and MPB differ in length, so their
current ratio drifts with temperature and corner. That drift reaches VREF through the logarithm
and is taken out by the R1 tuning below.

The R3 branch's drain d3 is held at the core node na by the cascode Mc3, whose gate the second
amplifier drives (R5). The amplifier has a PMOS output stage, because at 125 C the cascode's
gate must sit near 0.25 V, below the reach of a single NMOS-input stage whose inputs sit at na.
VREF is 0.30 V, so Mc3 keeps 0.25 V at fast_hot, where na is 0.545 V (R12). IREF is a copy of
branch A through McR on the same gate, for the bias cell to hold at the tail node.

The start-up senses the HBT current, not the branch current (R9). QS shares the single unit's
base and emitter, and its collector current, mirrored into node s, holds the PMOS Mst off. With
the HBTs off, s is pulled low and Mst drives current into na, which turns the single unit on
and makes the first amplifier pull pg down. The amplifier tails take a copy of nbias, which MPT
and the standing PMOS feed, so that the amplifier works while pg is still at VDDA. While s is
low a second start device, Msb, also drives current into nbias and so into every tail, whole,
since each tail is a 1:1 copy of XMnb. It turns off with Mst.

## Sizes from measured data

| item | rule | figure |
|---|---|---|
| mirror gm/Id | one finger at 3.1 uA and 10% more, tt, 27 C | 9.04 /V |
| MPB and MP3 | gm/Id x A_VT,p / sqrt(W L) within 70% of the mirror's 0.15% share, A_VT,p 3.10 mV um (data/pelgrom.yaml) | 36.08/19.78 um, 714 um2 |
| first pair | offset within 80% of the amplifier's 0.20% of VREF, dVREF/dVos = R3 (1/R1 + 1/R2b) of the ideal core (1.281), less the loads' 0.248 mV, A_VT,n 5.47 mV um, W/L 0.3 | 0.281 mV, 10.68/35.6 um (380 um2) |
| rppd | 129.2 ohm per um at w 2 um, 35.0 ohm of ends, from two segments at tt | unit 41.434 um (5389.3 ohm) |
| R1 | the ideal core's 100.1 kOhm, then tuned on the whole circuit at tt for equal VREF at -40 and 125 C | 101.63 kOhm, 19 x 41.12 um |
| R3 | scaled for VREF = 0.300 V at 27 C | 92.48 kOhm, 18 x 39.486 um |

The R1 tuning took four whole-circuit sweeps. The last, at 101.626 kOhm, left VREF at 125 C
0.85 uV above VREF at -40 C.

The array comes from data/array.yaml (`darlock array --m 4,6,8,9,10,12,16 --single 1,2,3
--k 4,8,16,32,64 --ratio 8 --budget 150 --runs 100 --seed 7 -o data/array.yaml`, *Measured
mismatch*, section HBT array): S 20, M 10, k 16, 100 active instances, 44 dummies and the sense
device, 145 in all against the budget of 150, and an HBT share of 0.263% over 100 runs (bound
0.293%). Each eight-unit instance carries 10.6 nA at -40 C and 18.6 nA at 125 C, each
single-unit instance 0.68 and 1.19 uA.

The low-current check is not met. dVbe at ten times the chosen currents differs from dVbe at
them by 0.124% at 125 C, against the 0.1% asked (R24). No point within the share's bound, the
budget and the 10 nA floor passes it, and the command takes the least figure. signoff/pending
lists the miss.

## Figures

Box TC of VREF from -40 to 125 C, at each corner's process and supply and at four crossings:

| corner | VREF at -40 C | 27 C | 125 C | box ppm/C |
|---|---|---|---|---|
| tt | 0.29922 | 0.29995 | 0.29913 | 16.8 |
| slow_cold | 0.30032 | 0.30125 | 0.30136 | 25.4 |
| fast_hot | 0.29836 | 0.29879 | 0.29745 | 27.5 |
| slow at 1.32 V | 0.30111 | 0.30218 | 0.30190 | 23.6 |
| fast at 1.08 V | 0.29887 | 0.29834 | 0.29699 | 38.3 |
| ss and hbt wcs, res and cap bcs, 1.2 V | 0.30102 | 0.30237 | 0.30246 | 33.2 |
| ff and hbt bcs, res and cap wcs, 1.2 V | 0.29795 | 0.29815 | 0.29647 | 35.8 |

All are within the 40 ppm/C of vref_tc at the corners without mismatch. Over mismatch samples
vref_tc fails in some parts at slow_cold and fast_hot (R37, not built). Passives against
transistors was run at 1.2 V only, and the box fails 40 ppm/C at 1.08 V on the slow side and at
1.32 V on the fast side (darlock:case:vref_tc_crossing_supply). Both misses were reported in
issue 50 and run again on 2026-12-24 with this tc bench, by a one-off script that is not kept.
Of the rows above, the fast corner at 1.08 V is the worst, because its -40 C end sits where the
first amplifier's headroom ends. The larger IREF lowered VREF at 125 C in the fast corners, by
0.22 mV at fast_hot, and raised their box by 2.4 to 3.1 ppm/C against the run of issue 32 (25.1
to 27.5 at fast_hot and 35.2 to 38.3 at 1.08 V).

Phase margin of each loop by double injection (darlock/loop.py, the loop bench's method), and
its unity-gain frequency:

| point | first loop (pg) | crossover | loop gain at 10 Hz | second loop (cg) | crossover |
|---|---|---|---|---|---|
| tt | 70.1 deg | 104 kHz | 106 | 49.7 deg | 8.41 MHz |
| slow_cold (1.08 V) | 83.4 deg | 68 kHz | 4.1 | 49.8 deg | 9.00 MHz |
| fast_hot (1.32 V) | 75.1 deg | 68 kHz | 82 | 51.0 deg | 7.20 MHz |
| slow_cold's process and temperature, 1.2 V | 65.2 deg | 141 kHz | 118 | 50.1 deg | 9.16 MHz |
| the same, 1.32 V | 64.8 deg | 144 kHz | 154 | 50.1 deg | 9.28 MHz |
| fast_hot's, 1.08 V | 75.5 deg | 66 kHz | 63 | 50.9 deg | 7.09 MHz |

Over 40 mismatch samples (seeds 7 to 46) at each loop's worst point, the first loop's least
margin is 63.8 degrees at 151 kHz (slow_cold's process at 1.32 V, seed 28) and the second's 47.8
degrees at 8.74 MHz (tt, seed 36). Every sample holds 45 degrees. The loop gains at 10 Hz come
from the same runs' tables. The first loop's gain at slow_cold is only 4.1, because the pair has
about 0.1 V across it there. It holds the TC at that corner without mismatch, but an offset
there is corrected only by a factor of five, and the spread fails vref_spread there
(doc/bgr_benches.md).

Spread of VREF at tt over 40 mismatch samples (seeds 7 to 46), each group alone and all
together:

| group | sigma/mean | budget |
|---|---|---|
| HBT array | 0.218% | 0.30% |
| amplifiers (both pairs, their loads, the output stage, the cascodes) | 0.145% | 0.20% |
| mirror (MPA, MPB, MP3, MPR) | 0.118% | 0.15% |
| resistors | 0.050% | 0.10% |
| the rest (bias, start-up, capacitors) | 0.033% | |
| all groups | 0.322% | 0.40% |

Over 200 samples with seed 555 (`darlock mc designs/bgr.yaml --runs 200 --seed 555 --jobs 7`,
*Measured mismatch*, section darlock mc), the spread is a sigma/mean of 0.350% (90% interval
0.324 to 0.382%). The HBT share is 0.249%, the amplifiers 0.160%, the mirror 0.123%, the
resistors 0.050% and the rest 0.027%, each within its budget, with a root sum of 0.325%.

Start-up after a ramp of VDDA from 0 V over 10 us, VREF at 50 us against the operating point:

| case | error |
|---|---|
| tt | +0.0000% |
| slow_cold | +0.0000% |
| fast_hot | -0.0000% |
| slow_cold, +1 mV on the first amplifier's input | +0.0000% |
| slow_cold, -1 mV | +0.0000% |
| slow_cold, 40 mismatch samples (seeds 7 to 46) | all within 1%, worst +0.0314% |

With Msb at 0.15/5 um VREF arrived only 38 to 48 us after the ramp's start at slow_cold, so
the rows that read it at 50 us passed by a few microseconds, and the worst sample read +0.880%
once IREF was raised (run in /tmp/s34/size_bgr, not kept). Msb lifts the amplifiers' bias only
while no current flows in the HBTs. At 1/2 um, signoff's sample 15 at slow_cold, the slowest,
reached VREF within 1% 14 us after the ramp's start, against 47 us (trial runs of the startup
deck with only Msb changed, not kept).

signoff's own rows run the startup bench at every corner at 1.08, 1.2 and 1.32 V (*Bandgap
benches in sign-off*).

Copy error of the mirror at tt and 1.2 V:

| temperature | R3 branch (MP3 against MPB) | IREF (MPR against MPA a finger), worst over IREF's drain at 0.15 to 0.75 V |
|---|---|---|
| -40 C | -0.0001% | -2.07% |
| 27 C | -0.0002% | -1.70% |
| 125 C | -0.0003% | -1.47% |

The R3 branch copies at the core node's Vsd, as R5 asks. IREF reads 1.5 to 2.1% low because
McR carries 56 times Mc3's current on the same gate, so MPR's drain sits above na. The tail row
is judged against IREF itself, so this offset does not enter it.

## Simulation cost

Every divider testbench of the macro carries the whole cell beside the divider core.
benchmarks/array_cost.py times one 35 ns lock transient of the core at tt three ways, one after
the other on one thread each: alone, with the cell of designs/bgr.yaml beside it, and with only
the cell's npn13G2 instances beside it (*Measured mismatch*, section Simulation cost of the
array, gives the decks). The run

    .venv/bin/python benchmarks/array_cost.py designs/bgr.yaml /tmp/s33/array_cost

from the project root, on 2026-12-23 on 8 cores with a load average of 0.87 before it and 1.04
after it, on the design before IREF's change (16 fingers in MPR, one instance in the netlist as
now), printed:

| case | npn13G2 instances | wall time, s | against the core alone | sideband, dBc |
|---|---|---|---|---|
| core alone | 0 | 5.9 | 1.00 | -74.5 |
| core and bgr cell | 145 | 103.6 | 17.61 | -74.5 |
| core and array | 145 | 47.2 | 8.02 | -74.5 |

Charged to its 145 npn13G2 instances, the whole cell costs 0.67 s of run time an instance and
the array alone 0.29 s. The rest of the cell costs 56 s. In
the schematic netlist a MOS of many fingers is one instance, so R26's counts by finger do not
apply to this run. They apply after extraction. signoff/pending keeps the case
`darlock:case:bgr_segment_cost`.

## What was not done

- The first loop's gain at slow_cold (4.1 at -40 C and 1.08 V) is low. No topology change (a
  folded stage or a lower input common mode) was tried. signoff/pending holds the case.
- The supply current of the cell alone was not run again after IREF's change. With the bias
  cell, the macro draws 0.354 mA from VDDA at tt, 0.315 mA at slow_cold and 0.380 mA at
  fast_hot (doc/runs/bias_study.py).
- The rise of the cell's run time beside the divider since the repair (History) is not
  explained.

## History

The design was sized again for issue 32. The first amplifier's loop had 2.7 degrees of phase
margin at tt and oscillated with slow_cold's process and temperature at 1.2 V (review R25), and
the spread met its row only on some draws of seeds (R6). The trial runs named below were made
with the study's own benches (darlock/size/bgr.py) on trial sizes in scratch folders and were
not kept.

### The design before the repair

The design before the repair had 122 npn13G2, a first pair of 12.66/6.33 um, a tail of four
fingers and a 50 x 50 um cap_cmim on pg. The study's loop run gave it these margins: 2.7
degrees at tt, 3.1 at slow_cold, 21.3 at fast_hot, -9.7 and -10.3 with slow_cold's process and
temperature at 1.2 and 1.32 V, and 22.5 with fast_hot's at 1.08 V. The second loop had 51
degrees at each. Its box TC was 9.4, 19.0 and 17.3 ppm/C at the three corners and 33.0 at the
worst crossing, and its spread over 200 samples with seed 555 was 0.458% (issue 32). Its
array's dVbe check figure was 0.595%.

MPA and MPB differ in length, and a DC check of the two devices on a common gate, made for the
earlier 356 um2 copy device and not kept, gave their current ratio as 1.137 at -40 C and 1.116
at 125 C at tt. It was not repeated for the 714 um2 device.

### Repair of R25 and R6

- The first loop. pg carries the dominant pole (the mirror's gates and the capacitor), and nb a
  second one near the old crossover of about 2.4 MHz: R2b in parallel with R1 and the eight
  units, loaded by the pair's gate. The loop through na is positive feedback and takes about a
  fifth of the negative path's gain at DC, which adds lag. The crossover therefore had to fall
  well below nb's pole. The first pair's tail went from four fingers' current to one (bias
  one finger, each tail a 1:1 copy of nbias), which cut its gm, and pg gained 46.7 pF of
  cap_cmim in six instances of 72 x 72 um, the kit cell's largest (8 pF). A PMOS capacitor of
  the same value on pg (a 100 x 35 um sg13_lv_pmos, S, D and body on VDDA) drew enough gate
  current to move VREF by 0.27% at tt and to leave na and nb 4 mV apart at fast_hot (trial
  runs), so the capacitor is MIM. With the tail at a quarter of nbias but the start-up's lift
  shared 1:4 as well, VREF stayed at 0 V 50 us after the ramp at every corner (trial run of
  this command), so the tails became 1:1 copies. The crossover is now 0.07 to 0.15 MHz.
- The first pair. The loop's margin asked for a lower gm, the share for a larger area, and
  the headroom at -40 C and 1.08 V for a larger Vgs. pg sits near 0.45 V there and na near
  0.77 V, so the pair's source must stay some 0.1 V below pg. The kit's long sg13_lv_nmos has
  a low threshold, 0.27 V of Vgs at 1.5 uA and W/L 2 at ss and -40 C with 0.3 V on its source,
  so the old W/L of 2 left the pair in triode there (loop gain 8.6). The pair is now 0.3 in
  W/L. The trials at 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5 and 0.6 moved the worst box TC
  between the slow corner at -40 C (gain too low, 0.6) and the hot corners (strong
  inversion, 0.2), and only 0.25 to 0.35 held every corner and crossing within 40 ppm/C. Its
  loads are their own 12/13 um devices, at half a finger's current near the finger's Vsg, in
  place of two mirror fingers each.
- The standing current. With the tails 1:1 on nbias, the 0.15/20 um standing PMOS put its
  whole current into the first tail, and the fast corner at 1.08 V read 60.3 ppm/C (lifted
  VREF at -40 C, trial run of this command). At 0.15/40 um it read 35.2 on the design of issue 32.
- The pair's sizing rule. dVREF/dVos was taken as R3/R1 of the ideal core (0.673). An offset
  moves nb against na, so branch B's current by Vos (1/R1 + 1/R2b), and VREF by R3 times that,
  1.281 for this array. The study's forced offsets of +/-1 mV at slow_cold move VREF by
  2.315 mV, 1.158 mV/mV (tests/test_size_bgr.py compares the two within 15%). The pair is now
  sized for 80% of the amplifier's share, with the loads' offset taken whole.
- The array. `darlock array` now also runs a single unit of twice and three times the
  eight units' unit, and judges a share by its upper 95% bound over its runs. It chose S = 20,
  M = 10, k = 16 (*Measured mismatch*), 145 instances against 122.
- The copy pair MPB and MP3 is sized for 70% of the mirror's share, because the kit's mismatch
  read about 20% above gm/Id x A_VT / sqrt(W L) for it. A copy of 2184 um2 (sized for 40%) put
  enough drain capacitance on nb and threshold shift on pg to cut the worst margin to
  31.7 degrees (trial run), so the copy stays near the share it needs.
- The rppd segments are 2 um wide in place of 1 um, at the same count rule, so each is twice as
  long and its mismatch about half.

The count of devices changed to 145 npn13G2, 75 sg13_lv fingers, 105 rppd segments and 7
cap_cmim, against 122, 110, 224 and 2. At R26's costs for extracted devices (0.6, 0.75 and
0.18 s each in a 35 ns run) that is about 162 s against 196 s. The schematic netlist ran slower
all the same.

### Simulation cost before the repair

benchmarks/array_cost.py ran on the design before the repair on 2026-12-23, as
`PYTHONPATH=. .venv/bin/python benchmarks/array_cost.py designs/bgr.yaml` from the project root,
on an otherwise idle 8-core machine, one thread a run. In the table below the columns of this
design are the run of 2026-12-23 in Simulation cost, and those before the repair are this run.
That run fed the array case's single unit at half its current (the script took M for S
instances, fixed since), so its array column is not the nominal case.

| case | npn13G2, this design | wall time, s, this design | npn13G2, before the repair | wall time, s, before the repair |
|---|---|---|---|---|
| core alone | 0 | 5.9 | 0 | 7.3 |
| core and bgr cell | 145 | 103.6 | 122 | 91.3 |
| core and array | 145 | 47.2 | 122 | 53.4 |

The divider locked with a -74.5 dBc sideband in every run of both. The whole cell costs 0.67 s
an instance against 0.69 s. The rest of the cell costs 56 s against 38 s, although it
has fewer rppd segments and MOS fingers. We have not found why.
