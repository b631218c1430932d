# Sizing of the ilfd2 divider core

The divider's sizes in designs/ilfd2.yaml are written by

    darlock size ilfd --fin 24e9 --ratio 2 --vinj 0.2 --itail 2m -o designs/ilfd2.yaml

with the sense cell designs/sense.yaml in Minj's source and the bias amplifier of
designs/bias.yaml for the ceiling (`--sense`, `--bias`, their defaults). Every figure below comes
from that run on the tree of issue 43's commit, the sense cell's (2026-12-23, 528 ngspice runs,
about 19 min with `--jobs 7`, seed 1), and the YAML's `sizing` section holds them all.
Each run has its own folder under build/size/ilfd with its deck, so any of them can be run
again.

## Circuit

The core is the npn13G2 pair (Nx 4) on an inductor3 tank with its centre tap at VCC. Minj
(sg13_lv_nmos, 0.13 um) carries the whole 2.0 mA tail and takes the injection on its gate
through a MIM coupling capacitor. There is no Mtail. Minj's source goes to VSS through Rs,
eight 10/3.6 um rppd units in parallel (12.57 ohm) in the cell `sense`, and every bench of the
sizing has it there: the gate is set where Rs carries the sense voltage, 25.12 mV, 2.0 mA on
Rs at tt (doc/bias.md). Each output has a fixed MIM capacitor to
VSS and four binary band-select bits, each a MIM capacitor to a switch node and an sg13_lv_nmos
switch to VSS driven from CAL0 to CAL3. An rppd resistor across the outputs sets the loaded Q.

| part | size | how it was chosen |
|---|---|---|
| inductor3 | w 6 um, s 2.1 um, d 164.5 um, 2 turns | L_diff nearest 1.5 nH, highest Q of w 4, 5 and 6 um |
| Minj, Mdummy | 60.5/0.13 um, 11 fingers | widest lock window at tt of the widths with headroom |
| coupling capacitor | 20 x 20 um | smallest whose gate amplitude is within 95% of the 30 um one |
| bias resistor | rhigh 0.5 x 10 um | kept |
| load resistor | rppd 10 x 6.3 um | 350 mVpp free-running at the point of least swing (slow_hot) |
| tank capacitor | 6.63 x 6.63 um | puts fast_cold on the last code |
| band bits 0 to 3 | 1.77, 2.52, 3.58, 5.09 um square; switches 1.64 um fingers, 2, 4, 8 and 16 of them | step from the least bit, switch omega R_on C of 0.1 at slow_cold |

The tank model is the inductor3 model of doc/inductor.md for this geometry: L_diff 1500.7 pH,
k 0.593, Q 12.4 at 12 GHz from its series resistance.

## Points

The band and the lock study run on five points. Three are the specification's corners. The
other two are the frequency extremes of its range (R22): a lower rppd lowers 2fo, because the
loaded tank's loss sets the pair's large-signal conductance, and the HBTs' capacitance grows
with temperature.

| point | MOS | HBT, MIM | rppd | temperature | VCC | Minj's gate | tail node |
|---|---|---|---|---|---|---|---|
| tt | tt | typ | typ | 27 C | 1.2 V | 0.668 V | 0.376 V |
| slow_cold | ss | wcs | wcs | -40 C | 1.08 V | 0.756 V | 0.193 V |
| fast_hot | ff | bcs | bcs | 125 C | 1.32 V | 0.563 V | 0.594 V |
| slow_hot | ss | wcs | bcs | 125 C | 1.08 V | 0.701 V | 0.332 V |
| fast_cold | ff | bcs | wcs | -40 C | 1.32 V | 0.629 V | 0.448 V |

The gate is set at each point so that Rs carries the sense voltage at DC. Rs follows the rppd
corner while the sense voltage is held, so the core draws 2.0 mA at DC at tt, less where rppd
is at wcs and more where it is at bcs; free-running it draws 1.88 mA (fast_cold) to 2.22 mA
(slow_hot). In the macro the tail is 8 x IREF instead, which moves by -12.6% to +6.7% over
the corners (doc/bias.md). `darlock lockscan` takes
slow_hot and fast_cold by name.

## Injection device

Minj no longer copies a reference device: the bias loop sets its gate wherever Rs carries the
sense voltage, so it needs no saturation margin of its own, only a gate under the bias
amplifier's ceiling (R33). Its width is judged on two figures:

- its gate for the sense voltage on Rs at each of the five points and at the crossing
  `slow_cold_res_bcs` (ss, cap and hbt wcs, res bcs, -40 C, 1.08 V), where IREF runs high and
  Rs low, with the drain at the core's own tail node and Minj's threshold and length moved by
  three sigma of the kit's mismatch (4.2 mV and 6 nm at 11 fingers, up and either way; the
  higher gate counts). It must keep 30 mV under the ceiling at that point. The ceiling is the
  highest VB at which the bias amplifier of designs/bias.yaml holds SENSE within 1% of REF,
  from a run of the amplifier alone with the sense cell at that point, IREF held at the sized
  tail over Rref/Rs (250 uA) at every point (doc/bias.md);
- the loop through the core against the bias loop at slow_cold: the tail node's fall for each
  ampere more of tail, from the core's DC sweep, times Minj's gds, at most 0.25.

Each width then runs a lock-edge search at tt on the starting band (six bisections, 0.19%).

| fingers | width | gate at the crossing | gate at slow_hot | least spare | loop share | headroom | below 2f_free | above | window |
|---|---|---|---|---|---|---|---|---|---|
| 4 | 22 um | 0.964 V | 0.894 V | -183.6 mV (slow_hot) | 0.090 | no | 4.78% | 4.03% | 8.81% |
| 6 | 33 um | 0.880 V | 0.807 V | -96.1 mV (slow_hot) | 0.075 | no | 5.53% | 4.22% | 9.75% |
| 8 | 44 um | 0.833 V | 0.757 V | -46.0 mV (slow_hot) | 0.067 | no | 5.72% | 4.03% | 9.75% |
| 11 | 60.5 um | 0.789 V | 0.709 V | +1.3 mV (slow_hot) | 0.059 | yes | 5.53% | 3.84% | 9.38% |
| 13 | 71.5 um | 0.769 V | 0.687 V | +23.4 mV (slow_hot) | 0.055 | yes | 5.34% | 3.66% | 9.00% |
| 15 | 82.5 um | 0.753 V | 0.669 V | +41.0 mV (slow_hot) | 0.053 | yes | 4.97% | 3.47% | 8.44% |
| 20 | 110 um | 0.724 V | 0.637 V | +73.6 mV (slow_hot) | 0.049 | yes | 4.41% | 3.09% | 7.50% |
| 30 | 165 um | 0.688 V | 0.597 V | +114.0 mV (slow_hot) | 0.047 | yes | 3.47% | 2.72% | 6.19% |

The gates include the three-sigma shift. The ceilings are the same for every width: 0.968 V
at tt, 0.916 V at slow_cold, 0.947 V at fast_hot, 0.741 V at slow_hot, 1.135 V at fast_cold
and 0.853 V at the crossing. The crossing needs the highest gate, but slow_hot's ceiling is
the lowest, because the amplifier's output mirror leaves saturation soonest at 125 C and
1.08 V, and slow_hot is the point that binds at every width. The spare is the ceiling less
30 mV less the gate.

The window grows as Minj narrows down to 6 to 8 fingers and shrinks below it, as the review
found (R20). 11 fingers is the narrowest Minj with headroom, 1.3 mV inside the rule at
slow_hot, and has the widest window of those (9.38% at the starting band), so it was taken. The
review's probe expected about 13 fingers at 13.5 ohm against the amplifier of that time
(R33). A first run of this command on the tree of this issue took the ceiling as the
amplifier's highest output and chose 6 fingers, which the tail error at slow_hot then showed
to be wrong (doc/bias.md, Ceiling). The loop share stays under a tenth at every width,
because the pair's emitters hold the tail node stiff. The gds behind it agrees with the PSP
model's own gds at the operating point within 3% (tests/test_size.py).

## Swing and current

The load resistor was run from 4 to 16 um at every point. slow_hot swings least, because its
rppd is at bcs, and a 4 um load hardly starts there (89 mVpp). 6.3 um gives 350 mVpp
free-running there by the load runs' interpolation; the sized core's own run gives 357 mVpp.

| point | free-running swing | locked swing at 23.5 / 24 / 24.5 GHz | core current locked |
|---|---|---|---|
| tt | 385 mVpp | 409 / 426 / 433 mVpp | 2.062 to 2.071 mA |
| slow_cold | 407 mVpp | 426 / 446 / 449 mVpp | 1.941 to 1.978 mA |
| fast_hot | 359 mVpp | 381 / 399 / 408 mVpp | 2.226 to 2.228 mA |
| slow_hot | 357 mVpp | 378 / 399 / 411 mVpp | 2.234 to 2.237 mA |
| fast_cold | 395 mVpp | 412 / 430 / 438 mVpp | 1.906 to 1.915 mA |

The swing is the differential peak to peak over the last 10 ns of a 35 ns run. The core
current is the mean into VCC over the same window, against the 3 mA limit. It follows Rs's
corner (above), so slow_hot and fast_hot run near 2.23 mA.

## Band select

The band has four bits, so sixteen codes, with code 0 at the top of the band. Its step and the
fixed capacitor come from free-running runs at two fixed capacitances at each point and one run
with every bit on. The step is the least bit's effect at the smallest MIM plate that the layout
draws (1.6 um), grown where fewer than three steps would be left above the top point, and never
above 0.85% of 2fo at any point. The point that needs the most capacitance, fast_cold, sits on
the last code, and the steps left over stay at the top, because the wiring of the drawn top only
adds capacitance. The design is repeated until every point has a code within 0.5% of the
calibration target on the schematic core, the steps within two codes of each point's own are at
most 1%, and two codes are left above the top point. This run took two designs.

Every switch has an even finger count. A single finger's drain is not shared, so its junction
capacitance per width is twice that of the other bits. A run of the same command on the tree
of commit e28dde6, with the least bit on one finger, gave steps at slow_cold that alternated
between about 0.9% and 1.1%, because the least bit stepped about 12% short of its share.

| code | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | 26.086 | 25.426 | 26.714 | 24.738 | 27.280 |
| 1 | 25.863 | 25.196 | 26.506 | 24.526 | 27.058 |
| 2 | 25.638 | 24.963 | 26.295 | **24.311** | 26.833 |
| 3 | 25.426 | 24.744 | 26.097 | 24.110 | 26.621 |
| 4 | 25.206 | 24.516 | 25.891 | 23.899 | 26.402 |
| 5 | 25.005 | **24.309** | 25.701 | 23.708 | 26.200 |
| 6 | 24.802 | 24.099 | 25.509 | 23.514 | 25.996 |
| 7 | 24.610 | 23.902 | 25.328 | 23.332 | 25.803 |
| 8 | 24.397 | 23.681 | 25.129 | 23.128 | 25.591 |
| 9 | **24.215** | 23.494 | 24.955 | 22.954 | 25.407 |
| 10 | 24.030 | 23.304 | 24.780 | 22.778 | 25.221 |
| 11 | 23.856 | 23.126 | 24.613 | 22.612 | 25.045 |
| 12 | 23.674 | 22.939 | 24.440 | 22.438 | 24.862 |
| 13 | 23.507 | 22.768 | **24.281** | 22.279 | 24.693 |
| 14 | 23.338 | 22.595 | 24.119 | 22.118 | 24.522 |
| 15 | 23.178 | 22.432 | 23.965 | 21.965 | **24.359** |

Free-running 2fo in GHz at the model's k, with each point's calibrated code in bold. On one code
fast_cold runs 10.3% (code 0) to 10.9% (code 15) above slow_hot, the lowest point.

| point | code | residue | mean step | largest step within two codes |
|---|---|---|---|---|
| tt | 9 | -0.30% | 0.79% | 0.86% |
| slow_cold | 5 | +0.08% | 0.84% | 0.92% |
| fast_hot | 13 | -0.03% | 0.73% | 0.70% |
| slow_hot | 2 | +0.10% | 0.80% | 0.87% |
| fast_cold | 15 | +0.29% | 0.76% | 0.69% |

slow_hot sets the top of the band at code 2, which leaves codes 0 and 1 spare. fast_cold sets
the bottom at code 15, with no spare code below it. The largest step near any point's code is
0.92% (slow_cold, MIM at wcs), so a residue of at most 0.46% is guaranteed there at schematic
level; it does not hold on the extracted core (Not done). The steps differ between points by the
MIM corner, which scales every capacitor of the band.

## Calibration target

The calibration picks the code whose free-running 2fo is nearest the target. The target is set
so that the lock window holds 23.5 to 24.5 GHz whatever the residue (0.5% either way) and
after the part warms or cools over the whole temperature range on its code (R21):

    lowest target  = 24.5 GHz / ((1 - residue) (1 - warming drift) (1 + half-range above))
    highest target = 23.5 GHz / ((1 + residue) (1 + cooling drift) (1 - half-range below))

The window's shape came from an edge search at tt on the starting band (6.54% below and 4.43%
above 2f_free), and the drift from free-running runs at both ends of the temperature range at
the two extremes on one code (2fo falls 1.23% from -40 to 125 C, and rises 1.25% on the way
back). The bounds are 23.873 and 24.711 GHz, and the target, their geometric middle, is
24.288 GHz.

## Lock study

Each injection pin is driven from 50 mV peak open-circuit behind 50 ohm, in antiphase (200 mVpp
differential), with 50 fF on each output. The supplies and the gate bias are ideal sources in
the bench, never in the cell. Lock is called when every line of the differential output other
than fin/2 and its harmonics is at least 40 dB below fin/2, over 10 ns of whole output periods
after 25 ns. The edges are bisected to 0.047% from twice the free-running frequency of the
calibrated code. The coupling k is forced to 0.5 and 0.75 at the specification's three corners.

| point | k | code | 2f_free | lower edge | upper edge | below 2f_free | above | largest other line at 23.5 / 24 / 24.5 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 0.593 | 9 | 24.215 | 22.586 | 25.367 | 6.73% | 4.76% | -74 / -76 / -73 dBc |
| tt | 0.50 | 8 | 24.216 | 23.086 | 25.152 | 4.66% | 3.87% | -77 / -73 / -73 dBc |
| tt | 0.75 | 9 | 24.379 | 22.670 | 25.939 | 7.01% | 6.40% | -74 / -74 / -73 dBc |
| slow_cold | 0.593 | 5 | 24.309 | 22.810 | 25.363 | 6.16% | 4.34% | -75 / -72 / -73 dBc |
| slow_cold | 0.50 | 4 | 24.293 | 23.251 | 25.142 | 4.29% | 3.49% | -75 / -74 / -69 dBc |
| slow_cold | 0.75 | 6 | 24.327 | 22.702 | 25.793 | 6.68% | 6.02% | -77 / -73 / -74 dBc |
| fast_hot | 0.593 | 13 | 24.281 | 22.818 | 25.379 | 6.02% | 4.52% | -79 / -77 / -77 dBc |
| fast_hot | 0.50 | 12 | 24.325 | 23.305 | 25.198 | 4.20% | 3.59% | -80 / -77 / -77 dBc |
| fast_hot | 0.75 | 14 | 24.230 | 22.736 | 25.621 | 6.16% | 5.74% | -79 / -77 / -77 dBc |
| slow_hot | 0.593 | 2 | 24.311 | 22.938 | 25.411 | 5.65% | 4.52% | -80 / -77 / -77 dBc |
| fast_cold | 0.593 | 15 | 24.359 | 22.607 | 25.518 | 7.20% | 4.76% | -74 / -74 / -70 dBc |

Frequencies are in GHz. Every point and every k locks at the three inputs. The nearest edge is
the lower one at slow_cold with k forced to 0.5, 249 MHz from 23.5 GHz. At the model's k the
nearest is slow_hot's lower edge, 562 MHz from 23.5 GHz, and the nearest upper edge is
slow_cold's, 863 MHz above 24.5 GHz. The forced k still shift the window (R17), and at
60.5 um Minj the narrowest window, slow_cold at k = 0.5, spans 7.78% (8.72% at the 44 um Minj
of the design before the sense cell). The lock window at tt at the model's k is 6.73% below
and 4.76% above 2f_free, 11.49% in all.

## Drift after calibration

The calibration runs once, at power-up. Two runs calibrate at one end of the temperature range
and lock at the other, at the extreme where the drift hurts most.

| extreme | calibrated at | code | 2fo there | runs at | 2fo there | drift | 23.5 / 24 / 24.5 GHz |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 4 | 24.213 GHz | 125 C (slow_hot) | 23.899 GHz | -1.30% | locked, -80 / -77 / -77 dBc |
| fast | 125 C | 14 | 24.287 GHz | -40 C (fast_cold) | 24.522 GHz | +0.96% | locked, -70 / -72 / -72 dBc |

With the narrowest half-range of the five points on each side (5.65% below at slow_hot, 4.34%
above at slow_cold), the residue at 0.5% against the target and the larger drift of the two
extremes (1.30% on warming, 1.31% on cooling over 165 C), lock at 23.5 to 24.5 GHz holds after
361 C of warming or 256 C of cooling. Both exceed the 165 C of the range, so at schematic level
a part calibrated at any temperature keeps lock over the whole range, slow_hot included; on the
extracted core it does not (Not done).

## Predicted edges

a2 is fitted from a DC sweep of the sized core at each point with Minj in place: the outputs
are forced to VCC plus and minus vd/2 (each base sits on the opposite collector, as in the
core), and vd from -0.6 to 0.6 V is swept against Minj's gate over its bias plus and minus the
larger of 40 mV and 1.25 times Vin. a2 is the line at fo of the tank's current that a gate tone
at 2fo adds, per gate volt and per volt of output amplitude, at the free-running amplitude and
the strongest phase. Vin is the gate amplitude at fin from an AC run of the core at its
operating point. The documents' relation, |dw/wr| = H0 a2 Vin / (2Q) with H0/Q = L w ("24 GHz
Low Power VCOs and Analog Frequency Dividers", section III B), then gives the half-range.

| point | a2 (A/V2) | Vin | predicted | transient, below / above 2f_free |
|---|---|---|---|---|
| tt | 0.0258 | 36.1 mV | 5.32% | 6.73% / 4.76% |
| slow_cold | 0.0241 | 34.7 mV | 4.80% | 6.16% / 4.34% |
| fast_hot | 0.0242 | 36.4 mV | 5.03% | 6.02% / 4.52% |
| slow_hot | 0.0216 | 35.9 mV | 4.44% | 5.65% / 4.52% |
| fast_cold | 0.0274 | 36.0 mV | 5.66% | 7.20% / 4.76% |

At tt the prediction is 0.79 and 1.12 times the two transient edges, inside the factor of 2
that the command needs before it writes the YAML. The 60.5 um Minj holds about 35 to 36 mV of
the 50 mV drive on its gate, where the 44 um one held 40 mV and the 165 um one 17 mV. Rs is not
bypassed, so it degenerates the injection too (architecture, "Tail regulation").

As the check against a hand figure, the small-signal mixed derivative d2 i_d / dvg dvd at
vd = 0 is compared with Minj's gm times the pair's conversion, 1 / (2 nf VT), degenerated by
the 7.13 ohm emitter resistance of the kit's npn13G2 at Nx 4. gm is Minj's own degenerated by
Rs, since the sweep runs with the sense cell in its source. At tt the fit gives 0.158 A/V2
where the hand formula gives 0.205 A/V2 (0.77). The other points give 0.64 (slow_cold) to 0.86
(fast_hot and fast_cold). The hand figure leaves out the base and collector resistance and high injection,
which is why it reads high. tests/test_size.py holds the tt comparison to 0.7 to 1.1.

## Not done

- The runs are at schematic level with the inductor model. Nothing here is extracted, and the
  macro top with its inductor is not drawn. The fixed tank capacitor must be set again from the
  extracted tank (R18). The extracted core alone lowers 2fo by more than the two spare codes
  cover, so slow_cold and slow_hot find no code within 0.5% of the target and lock at 24.5 GHz
  fails at slow_hot. This was reported in issue 50 from signoff's RC extraction of
  `ilfd2_core`; the project has not run it.
- The drift runs use the calibrated codes of this run. Their residues (-0.31% at -40 C on the
  slow extreme, 0.00% at 125 C on the fast one) are not the worst case. The worst case is
  covered only by the calculation above.
- The other crossings of the specification's ranges (slow and cold at 1.32 V, fast and hot at
  1.08 V, MOS against HBT corners) were not run. The extremes were chosen by the frequency
  argument of R22, not by a search over every crossing.
- The common-mode resonance of the coupled tank (R17) was not placed or measured.
- Vin from the AC run has no second calculation that agrees. At the earlier 165 um Minj a
  one-off AC run of Minj alone gave 25.2 mV where the core's AC run gave 16.7 mV (run of
  2026-12-22), and the difference was traced to the tail node's swing. It was not repeated at
  44 or 60.5 um.
- The sizing holds the sense voltage fixed at each point, with the gate as an ideal source.
  The macro's tail, 8 x IREF with the amplifier's static error, moves by -12.6% to +6.7% over
  the corners (doc/bias.md); the lock study was not run at those tails.
