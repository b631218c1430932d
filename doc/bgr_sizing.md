# Bandgap sizing

`bgr` is a current-mode bandgap on 1.08 to 1.32 V. Its circuit is the instance list of
darlock/bgr.py, drawn as an xschem schematic by `darlock schematic`, and its sizes are
designs/bgr.yaml, written by

    darlock size bgr --vdd 1.2 --ratio 8 --temp -40,125 -o designs/bgr.yaml

on 2026-12-23 (1 min 25 s with `--jobs 7`, 8 cores, one thread an ngspice run). Every figure
below comes from that run and stands in the file, unless another run is named. All are at
schematic level on the kit's models. The same command was run twice more later that day: once
the file gained the emitter count of each unit (`array.emitters`, which the array's faults
change), which wrote the same figures, and once the start-up gained Msb (below), which is the
run that the file and the figures here now come from (1 min 24 s with `--jobs 7`). Msb left
every figure but the start-up's within 0.01 ppm/C or 0.001%. There is no layout of the cell yet.
The signoff benches of the cell and their figures are in doc/bgr_benches.md.

## Circuit

| block | devices | notes |
|---|---|---|
| array | single unit 9 npn13G2 (node na), eight units of 9 (node nb1), 40 dummies, sense device QS | Nx = 1 each (the design's `array.emitters` for the units), diode-connected clusters; 122 instances |
| core resistors | R1 55 segments (nb to nb1), R2a 4 (na to VSS), R2b 128 (nb to VSS) | rppd, w 1 um; R2b is exactly k = 32 times R2a |
| mirror | MPA 32 fingers (na), MPB (nb), all gates on pg | finger 4.56/2.5 um; MPB is one 25.48/13.97 um device of the finger's W/L |
| first amplifier | NMOS pair 12.66/6.33 um, loads 2 fingers each, tail from a 4-finger copy of pg | drives pg, holds na and nb equal |
| R3 branch | MP3 (copy of MPB), cascode Mc3, R3 37 segments (VREF to VSS) | VREF near 0.3 V |
| reference current | MPR 32 fingers (copy of MPA), cascode McR, port IREF | 111 uA at tt |
| second amplifier | NMOS pair 4/4 um, PMOS loads, PMOS output stage | drives the cascodes' common gate cg so that d3 equals na |
| start-up | QS on the single unit's base and emitter, PMOS mirror to node s, pull-down, PMOS Mst into na, PMOS Msb into nbias | injects into na and lifts the amplifiers' bias until current flows in the HBTs |
| compensation | 50 x 50 um cap_cmim on pg, 20 x 20 um on the second stage | |

The single unit carries k = 32 times the current of the eight units together, so dVbe is
VT ln 256 and the R1 current is PTAT. The first amplifier holds na and nb equal. Branch A (the
single unit and R2a) carries 32 fingers of current and branch B (R1, the eight units and R2b)
one finger's worth, because R2b is 32 times R2a.

We copy branch B, not branch A, into the R3 branch. Branch B's current is what R1 and R2b
set, so a mismatch of MPB against MP3 reaches VREF one to one, while branch A's 32 fingers
only move the ratio k, which reaches dVbe through a logarithm. MPB and MP3 are therefore one
large device each (356 um2), and MPA keeps the small finger, 32 times. MPA and MPB differ in
length, and the kit gives their current ratio 1.137 at -40 C and 1.116 at 125 C at tt (a DC
check of the two devices on a common gate, not kept). That drift reaches VREF through the
logarithm and is taken out by the R1 tuning below.

The R3 branch's drain d3 is held at the core node na by the cascode Mc3, whose gate the second
amplifier drives (R5). The amplifier has a PMOS output stage, because at 125 C the cascode's
gate must sit near 0.25 V, below the reach of a single NMOS-input stage whose inputs sit at na.
VREF is 0.30 V, so Mc3 keeps 0.28 V at fast_hot, where na is 0.584 V (R12). IREF is a copy of
branch A through McR on the same gate, for the bias cell to hold at the tail node.

The start-up senses the HBT current, not the branch current (R9). QS shares the single unit's
base and emitter, and its collector current, mirrored into node s, holds the PMOS Mst off. With
the HBTs off, s is pulled low and Mst drives current into na, which turns the single unit on
and makes the first amplifier pull pg down. The amplifier tails take a copy of pg plus a
standing current from a 0.15/20 um PMOS, so that the amplifier works while pg is still at
VDDA. The tail copy is 4 fingers against 2-finger loads, so a load can always carry half the
tail and the amplifier can't latch with pg at ground. The standing current alone slewed pg and
its 50 x 50 um capacitor at only about 30 mV/us at slow_cold, so while s is low a second start
device, Msb (0.15/5 um), also drives current into nbias and lifts every amplifier tail. It turns
off with Mst. A 0.15/2 um Msb came up faster, but one of signoff's 40 samples at slow_cold then
stopped with a time step too small at 10.8 us. In a trial run of this command, a standing
device of 0.15/5 um in place of 0.15/20 um also came up faster, but it moved VREF by 0.5% at
slow_cold and the fast corner at 1.08 V to 35.3 ppm/C, since it sets the amplifiers' tails in
operation too.

## Sizes from measured data

| item | rule | figure |
|---|---|---|
| mirror gm/Id | one finger at 3.0 uA and 10% more, tt, 27 C | 9.12 /V |
| MPB and MP3 | gm/Id x A_VT,p / sqrt(W L) within the mirror's 0.15% share, A_VT,p 3.10 mV um (data/pelgrom.yaml) | 25.48/13.97 um, 356 um2 |
| first pair | offset within 0.20% of VREF, dVREF/dVos = R3/R1 of the ideal core (0.673), less the loads' 0.650 mV, A_VT,n 5.47 mV um | 0.611 mV, 12.66/6.33 um (80 um2) |
| rppd | 256.9 ohm per um at w 1 um, 70.1 ohm of ends, from two segments at tt | unit 10.324 um (2722.6 ohm) |
| R1 | the ideal core's 149.2 kOhm, then tuned on the whole circuit at tt for equal VREF at -40 and 125 C | 148.96 kOhm, 55 x 10.269 um |
| R3 | scaled for VREF = 0.300 V at 27 C | 97.29 kOhm, 37 x 9.962 um |

The pair's W/L is 2. A pair of W/L 0.53 gave an amplifier share of 0.356% over 40 samples, and
one of W/L 2 with the 30 x 30 um compensation capacitor did not settle after the ramp at tt and
slow_cold, so the capacitor grew to 50 x 50 um (runs of the study's benches on trial designs,
not kept). The R1 tuning took three whole-circuit sweeps, ending at -0.6 uV between 125 and
-40 C.

The array comes from data/array.yaml (`darlock array --m 4,6,8,9,10,12,16 --k 4,8,16,32,64
--ratio 8 --budget 150 --runs 100 --seed 7 -o data/array.yaml`, doc/mismatch.md): M 9, k 32,
81 active instances, 40 dummies and the sense device, 122 in all against the budget of 150,
and an HBT share of 0.294% over 100 runs. Each eight-unit instance carries 10.5 nA at -40 C and
18.5 nA at 125 C, each single-unit instance 2.69 and 4.72 uA.

The low-current check is not met. dVbe at ten times the chosen currents differs from dVbe at
them by 0.595% at 125 C, against the 0.1% asked (R24). No pair within the share, the budget
and the 10 nA floor passes it (0.124% at best, k 8, and that pair misses the share). The
difference comes from the top of the range, not the bottom: at ten times its current the
single unit's instance carries 47 uA, where its series resistance and high-current effects
raise its Vbe (doc/mismatch.md). At the chosen currents the same effect is a tenth as large.
signoff/pending lists the miss.

## Figures

Box TC of VREF from -40 to 125 C, at each corner's process and supply and at four crossings:

| corner | VREF at -40 C | 27 C | 125 C | box ppm/C |
|---|---|---|---|---|
| tt | 0.29960 | 0.30001 | 0.29955 | 9.4 |
| slow_cold | 0.30038 | 0.30108 | 0.30130 | 19.0 |
| fast_hot | 0.29929 | 0.29946 | 0.29863 | 17.3 |
| slow at 1.32 V | 0.30105 | 0.30174 | 0.30174 | 16.1 |
| fast at 1.08 V | 0.29926 | 0.29902 | 0.29826 | 20.2 |
| ss and hbt wcs, res and cap bcs, 1.2 V | 0.30159 | 0.30266 | 0.30324 | 33.0 |
| ff and hbt bcs, res and cap wcs, 1.2 V | 0.29822 | 0.29810 | 0.29679 | 29.7 |

All are within the 40 ppm/C of vref_tc. The crossings of transistors against passives are the
worst, as review R8 expected, and leave 7 ppm/C for the layout.

Spread of VREF at tt over 40 mismatch samples (seeds 7 to 46), each group alone and all
together:

| group | sigma/mean | budget |
|---|---|---|
| HBT array | 0.301% | 0.30% |
| amplifiers (both pairs, their loads, the output stage, the cascodes) | 0.281% | 0.20% |
| mirror (MPA, MPB, MP3, MPR) | 0.172% | 0.15% |
| resistors | 0.130% | 0.10% |
| the rest (bias, start-up, capacitors) | 0.015% | |
| all groups | 0.398% | 0.40% |

The total is within the 0.40% budget and the 0.5% of vref_spread, but every share is over its
own budget, and their root sum is 0.465%, so the total of this set of seeds reads low. Over 40
samples a sigma reads up to 1.18 times its true value at the 95th percentile (R6), so the row
is not safe until the shares come down. signoff/pending holds it.

Start-up after a ramp of VDDA from 0 V over 10 us, VREF at 50 us against the operating point:

| case | error |
|---|---|
| tt | +0.0000% |
| slow_cold | -0.0004% |
| fast_hot | +0.0000% |
| slow_cold, +1 mV on the first amplifier's input | -0.0008% |
| slow_cold, -1 mV | -0.0002% |
| slow_cold, 40 mismatch samples (seeds 7 to 46) | all within 1%, worst -0.019% |

Before Msb the same runs gave -0.015% at slow_cold, -0.019% and -0.011% with the forced
offsets and a worst of +0.158% over the samples, and signoff's startup bench showed why: at
slow_cold VREF came up only 11 to 14 us after the ramp and then rang (doc/bgr_benches.md).

The forced offset of 1 mV is about three sigma of the first amplifier's offset. It moves VREF
by 0.33%, and the circuit reaches that point from the ramp with either sign.

Copy error of the mirror at tt and 1.2 V:

| temperature | R3 branch (MP3 against MPB) | IREF (MPR against MPA a finger), IREF's drain 0.15 to 0.75 V |
|---|---|---|
| -40 C | +0.0002% | -1.11 to -1.26% |
| 27 C | +0.0001% | -0.97 to -1.10% |
| 125 C | -0.0000% | -0.54 to -1.05% |

The R3 branch copies at the core node's Vsd, as R5 asks. IREF reads about 1% low because McR
carries 37 times Mc3's current on the same gate, so MPR's drain sits above na. The tail row
is judged against IREF itself, so this offset does not enter it. A McR at Mc3's current density
(a cascode 32 times smaller for Mc3) removed the offset, but 5 of the 40 start-up samples then
rang and missed 1% (worst -5.3%) at 50 us, so we kept the larger Mc3.

## What was not done

- No loop-gain run of the two amplifier loops was made, so their phase margins are not known.
  The evidence for stability is the settling of the start-up runs above. The trial that rang
  shows the margin is not large. signoff/pending holds the case.
- The supply current is 273 uA at tt (247 uA at slow_cold, 297 uA at fast_hot), with IREF into
  0.4 V. IREF is 111 uA, its final value waits for the bias cell.
- The resistor chains have 224 rppd segments. In the benchmark below they cost about as much
  simulation time as the array, which the divider benches' count of R19 leaves out.

## Simulation cost

benchmarks/array_cost.py times one 35 ns lock transient of the divider core at tt, alone, with
the whole bgr cell of designs/bgr.yaml beside it and with only its npn13G2 instances beside
it, each once on one thread, on an otherwise idle 8-core machine (doc/mismatch.md gives the
method). The run of 2026-12-23 with this design, before Msb (one small MOS fewer), gave:

| case | npn13G2 instances | wall time, s |
|---|---|---|
| core alone | 0 | 7.3 |
| core and bgr cell | 122 | 91.3 |
| core and array | 122 | 53.4 |

That is 0.69 s for each npn13G2 instance with the whole cell and 0.38 s with the array alone.
The rest of the cell, mostly its 224 rppd segments, adds 38 s. Two earlier runs of the same
script while other simulations shared the machine gave 5.9 to 7.0 s, 79 to 89 s and 40 to
49 s, so a single run moves by some 15%.
