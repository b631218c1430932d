# Sizing of the ilfd2 divider core

The divider's sizes in designs/ilfd2.yaml are written by

    darlock size ilfd --fin 24e9 --ratio 2 --vinj 0.2 --itail 2m -o designs/ilfd2.yaml

Every figure below comes from that run on the tree of commit 49be1fa (2026-12-23, 429 ngspice
runs, 14 min 40 s with `--jobs 8`, seed 1), and the YAML's `sizing` section holds them all.
Each run has its own folder under build/size/ilfd with its deck, so any of them can be run
again.

## Circuit

The core is the npn13G2 pair (Nx 4) on an inductor3 tank with its centre tap at VCC. Minj
(sg13_lv_nmos, 0.13 um) carries the whole 2.0 mA tail and takes the injection on its gate
through a MIM coupling capacitor. There is no Mtail. Each output has a fixed MIM capacitor to
VSS and four binary band-select bits, each a MIM capacitor to a switch node and an sg13_lv_nmos
switch to VSS driven from CAL0 to CAL3. An rppd resistor across the outputs sets the loaded Q.

| part | size | how it was chosen |
|---|---|---|
| inductor3 | w 6 um, s 2.1 um, d 164.5 um, 2 turns | L_diff nearest 1.5 nH, highest Q of w 4, 5 and 6 um |
| Minj, Mdummy | 44/0.13 um, 8 fingers | widest lock window at tt of the widths with headroom at slow_cold |
| coupling capacitor | 20 x 20 um | smallest whose gate amplitude is within 95% of the 30 um one |
| bias resistor | rhigh 0.5 x 10 um | kept |
| load resistor | rppd 10 x 7.0 um | 350 mVpp free-running at the point of least swing (slow_hot) |
| tank capacitor | 6.67 x 6.67 um | puts fast_cold on the last code |
| band bits 0 to 3 | 1.76, 2.51, 3.56, 5.06 um square; switches 1.62 um fingers, 2, 4, 8 and 16 of them | step from the least bit, switch omega R_on C of 0.1 at slow_cold |

The tank model is the inductor3 model of doc/inductor.md for this geometry: L_diff 1500.7 pH,
k 0.593, Q 12.4 at 12 GHz from its series resistance.

## Points

The band and the lock study run on five points. Three are the specification's corners. The
other two are the frequency extremes of its range (R22): a lower rppd lowers 2fo, because the
loaded tank's loss sets the pair's large-signal conductance, and the HBTs' capacitance grows
with temperature.

| point | MOS | HBT, MIM | rppd | temperature | VCC | Minj's gate | tail node |
|---|---|---|---|---|---|---|---|
| tt | tt | typ | typ | 27 C | 1.2 V | 0.677 V | 0.376 V |
| slow_cold | ss | wcs | wcs | -40 C | 1.08 V | 0.773 V | 0.190 V |
| fast_hot | ff | bcs | bcs | 125 C | 1.32 V | 0.565 V | 0.598 V |
| slow_hot | ss | wcs | bcs | 125 C | 1.08 V | 0.703 V | 0.336 V |
| fast_cold | ff | bcs | wcs | -40 C | 1.32 V | 0.644 V | 0.446 V |

The gate is set at each point so that the core draws 2.0 mA at DC. `darlock lockscan` takes
slow_hot and fast_cold by name.

## Injection device

Minj's drain is the tail node, and the bias cell will hold the mirror's reference drain at the
same node (R10), so Minj copies at its own Vds and needs no saturation margin of its own. Its
width is judged at slow_cold, where the tail node is lowest, on two figures:

- the gate voltage that gives 2.0 mA with the drain at the core's own tail node, which must
  stay 0.3 V below the 1.08 V VDDA (0.78 V) for the bias amplifier's output stage,
- the loop through the core against the bias loop: the tail node's fall for each ampere more
  of tail (17.4 ohm, from the core's DC sweep) times Minj's gds, at most 0.25.

Each width then runs a lock-edge search at tt on the starting band (six bisections, 0.19%).

| fingers | width | gate at slow_cold | loop share | headroom | below 2f_free | above | window |
|---|---|---|---|---|---|---|---|
| 4 | 22 um | 0.888 V | 0.072 | no | 5.53% | 4.59% | 10.12% |
| 6 | 33 um | 0.815 V | 0.060 | no | 6.47% | 4.78% | 11.25% |
| 8 | 44 um | 0.773 V | 0.053 | yes | 6.84% | 4.59% | 11.44% |
| 11 | 60.5 um | 0.734 V | 0.048 | yes | 6.66% | 4.22% | 10.88% |
| 15 | 82.5 um | 0.701 V | 0.044 | yes | 5.91% | 3.84% | 9.75% |
| 20 | 110 um | 0.674 V | 0.042 | yes | 5.16% | 3.47% | 8.62% |
| 30 | 165 um | 0.642 V | 0.041 | yes | 3.84% | 2.91% | 6.75% |

The window grows as Minj narrows down to 8 fingers and shrinks below it, as the review found
(R20). 8 fingers gives the widest window and keeps 7 mV below the gate's ceiling, so it was
taken. The loop share stays under a tenth at every width, because the pair's emitters hold
the tail node stiff. The gds behind it agrees with the PSP model's own gds at the operating
point within 3% (tests/test_size.py).

## Swing and current

The load resistor was run from 4 to 16 um at every point. slow_hot swings least, because its
rppd is at bcs, and a 4 um load does not start there at all. 7.0 um gives 350 mVpp free-running
there.

| point | free-running swing | locked swing at 23.5 / 24 / 24.5 GHz | core current locked |
|---|---|---|---|
| tt | 425 mVpp | 457 / 476 / 487 mVpp | 2.091 to 2.094 mA |
| slow_cold | 495 mVpp | 516 / 540 / 554 mVpp | 2.175 to 2.182 mA |
| fast_hot | 359 mVpp | 388 / 407 / 418 mVpp | 2.058 to 2.060 mA |
| slow_hot | 360 mVpp | 384 / 407 / 420 mVpp | 2.063 to 2.067 mA |
| fast_cold | 476 mVpp | 500 / 523 / 536 mVpp | 2.113 to 2.118 mA |

The swing is the differential peak to peak over the last 10 ns of a 35 ns run. The core
current is the mean into VCC over the same window, against the 3 mA limit.

## Band select

The band has four bits, so sixteen codes, with code 0 at the top of the band. Its step and the
fixed capacitor come from free-running runs at two fixed capacitances at each point and one run
with every bit on. The step is the least bit's effect at the smallest MIM plate that the layout
draws (1.6 um), grown where fewer than three steps would be left above the top point, and never
above 0.85% of 2fo at any point. The point that needs the most capacitance, fast_cold, sits on
the last code, and the steps left over stay at the top, because the wiring of the drawn top
only adds capacitance. The design is repeated until every point has a code within 0.5% of the
calibration target, the steps within two codes of each point's own are at most 1%, and two
codes are left above the top point. This run took two designs.

Every switch has an even finger count. A single finger's drain is not shared, so its junction
capacitance per width is twice that of the other bits. A run of the same command on the tree
of commit e28dde6, with the least bit on one finger, gave steps at slow_cold that alternated
between about 0.9% and 1.1%, because the least bit stepped about 12% short of its share.

| code | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | 26.127 | 25.468 | 26.757 | 24.790 | 27.322 |
| 1 | 25.902 | 25.235 | 26.548 | 24.578 | 27.097 |
| 2 | 25.674 | 24.998 | 26.335 | **24.361** | 26.869 |
| 3 | 25.461 | 24.778 | 26.136 | 24.160 | 26.655 |
| 4 | 25.242 | 24.550 | 25.932 | 23.951 | 26.436 |
| 5 | 25.040 | **24.341** | 25.742 | 23.759 | 26.232 |
| 6 | 24.834 | 24.129 | 25.548 | 23.564 | 26.025 |
| 7 | 24.642 | 23.930 | 25.367 | 23.381 | 25.831 |
| 8 | 24.431 | 23.712 | 25.170 | 23.180 | 25.621 |
| 9 | **24.248** | 23.524 | 24.996 | 23.006 | 25.436 |
| 10 | 24.062 | 23.332 | 24.819 | 22.829 | 25.247 |
| 11 | 23.887 | 23.153 | 24.653 | 22.663 | 25.070 |
| 12 | 23.706 | 22.967 | 24.481 | 22.490 | 24.888 |
| 13 | 23.539 | 22.796 | **24.322** | 22.332 | 24.719 |
| 14 | 23.369 | 22.621 | 24.159 | 22.169 | 24.545 |
| 15 | 23.209 | 22.457 | 24.005 | 22.017 | **24.383** |

Free-running 2fo in GHz at the model's k, with each point's calibrated code in bold. On one code
fast_cold runs 10.2% (code 0) to 10.7% (code 15) above slow_hot, the lowest point.

| point | code | residue | mean step | largest step within two codes |
|---|---|---|---|---|
| tt | 9 | -0.29% | 0.79% | 0.85% |
| slow_cold | 5 | +0.09% | 0.84% | 0.92% |
| fast_hot | 13 | +0.01% | 0.73% | 0.70% |
| slow_hot | 2 | +0.17% | 0.79% | 0.88% |
| fast_cold | 15 | +0.26% | 0.76% | 0.70% |

slow_hot sets the top of the band at code 2, which leaves codes 0 and 1 spare. fast_cold sets
the bottom at code 15, with no spare code below it. The largest step near any point's code is
0.92% (slow_cold, MIM at wcs), so a residue of at most 0.46% is guaranteed there. The steps
differ between points by the MIM corner, which scales every capacitor of the band.

## Calibration target

The calibration picks the code whose free-running 2fo is nearest the target. The target is set
so that the lock window holds 23.5 to 24.5 GHz whatever the residue (0.5% either way) and
after the part warms or cools over the whole temperature range on its code (R21):

    lowest target  = 24.5 GHz / ((1 - residue) (1 - warming drift) (1 + half-range above))
    highest target = 23.5 GHz / ((1 + residue) (1 + cooling drift) (1 - half-range below))

The window's shape came from an edge search at tt on the starting band (7.24% below and 4.95%
above 2f_free), and the drift from free-running runs at both ends of the temperature range at
the two extremes on one code (2fo falls 1.30% from -40 to 125 C, and rises 1.32% on the way
back). The bounds are 23.772 and 24.881 GHz, and the target, their geometric middle, is
24.320 GHz.

## Lock study

Each injection pin is driven from 50 mV peak open-circuit behind 50 ohm, in antiphase (200 mVpp
differential), with 50 fF on each output. The supplies and the gate bias are ideal sources in
the bench, never in the cell. Lock is called when every line of the differential output other
than fin/2 and its harmonics is at least 40 dB below fin/2, over 10 ns of whole output periods
after 25 ns. The edges are bisected to 0.047% from twice the free-running frequency of the
calibrated code. The coupling k is forced to 0.5 and 0.75 at the specification's three corners.

| point | k | code | 2f_free | lower edge | upper edge | below 2f_free | above | largest other line at 23.5 / 24 / 24.5 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 0.593 | 9 | 24.248 | 22.436 | 25.539 | 7.48% | 5.32% | -75 / -74 / -74 dBc |
| tt | 0.50 | 8 | 24.272 | 22.912 | 25.370 | 5.60% | 4.52% | -80 / -77 / -77 dBc |
| tt | 0.75 | 9 | 24.355 | 22.500 | 26.027 | 7.62% | 6.87% | -74 / -74 / -74 dBc |
| slow_cold | 0.593 | 5 | 24.341 | 22.738 | 25.465 | 6.59% | 4.62% | -75 / -73 / -74 dBc |
| slow_cold | 0.50 | 4 | 24.352 | 23.193 | 25.316 | 4.76% | 3.96% | -74 / -72 / -77 dBc |
| slow_cold | 0.75 | 6 | 24.303 | 22.600 | 25.824 | 7.01% | 6.26% | -77 / -73 / -74 dBc |
| fast_hot | 0.593 | 13 | 24.322 | 22.709 | 25.559 | 6.63% | 5.09% | -80 / -77 / -77 dBc |
| fast_hot | 0.50 | 12 | 24.388 | 23.171 | 25.411 | 4.99% | 4.20% | -80 / -77 / -77 dBc |
| fast_hot | 0.75 | 13 | 24.388 | 22.770 | 25.891 | 6.63% | 6.16% | -80 / -77 / -77 dBc |
| slow_hot | 0.593 | 2 | 24.361 | 22.882 | 25.577 | 6.07% | 4.99% | -80 / -77 / -77 dBc |
| fast_cold | 0.593 | 15 | 24.383 | 22.445 | 25.669 | 7.95% | 5.27% | -72 / -72 / -70 dBc |

Frequencies are in GHz. Every point and every k locks at the three inputs. The nearest edge is
the lower one at slow_cold with k forced to 0.5, 307 MHz from 23.5 GHz. At the model's k the
nearest is slow_hot's lower edge, 618 MHz from 23.5 GHz, and its upper edge lies 1.077 GHz above
24.5 GHz. The forced k still shift the window (R17), but at 44 um Minj the narrowest window,
slow_cold at k = 0.5, still spans 8.72%.

## Drift after calibration

The calibration runs once, at power-up. Two runs calibrate at one end of the temperature range
and lock at the other, at the extreme where the drift hurts most.

| extreme | calibrated at | code | 2fo there | runs at | 2fo there | drift | 23.5 / 24 / 24.5 GHz |
|---|---|---|---|---|---|---|---|
| slow | -40 C | 4 | 24.284 GHz | 125 C (slow_hot) | 23.951 GHz | -1.37% | locked, -80 / -77 / -77 dBc |
| fast | 125 C | 14 | 24.328 GHz | -40 C (fast_cold) | 24.545 GHz | +0.90% | locked, -71 / -70 / -69 dBc |

With the narrowest half-range of the five points on each side (6.07% below at slow_hot, 4.62%
above at slow_cold), the residue at 0.5% against the target and the larger drift of the two
extremes (1.37% on warming, 1.39% on cooling over 165 C), lock at 23.5 to 24.5 GHz holds after
388 C of warming or 280 C of cooling. Both exceed the 165 C of the range, so a part calibrated
at any temperature keeps lock over the whole range.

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
| tt | 0.0270 | 39.8 mV | 6.14% | 7.48% / 5.32% |
| slow_cold | 0.0246 | 38.9 mV | 5.49% | 6.59% / 4.62% |
| fast_hot | 0.0252 | 39.9 mV | 5.76% | 6.63% / 5.09% |
| slow_hot | 0.0221 | 39.9 mV | 5.07% | 6.07% / 4.99% |
| fast_cold | 0.0285 | 39.5 mV | 6.46% | 7.95% / 5.27% |

At tt the prediction is 0.82 and 1.15 times the two transient edges, inside the factor of 2
that the command needs before it writes the YAML. The 44 um Minj holds about 40 mV of the
50 mV drive on its gate, where the 165 um one held 17 mV.

As the check against a hand figure, the small-signal mixed derivative d2 i_d / dvg dvd at
vd = 0 is compared with Minj's gm times the pair's conversion, 1 / (2 nf VT), degenerated by
the 7.13 ohm emitter resistance of the kit's npn13G2 at Nx 4. At tt the fit gives 0.176 A/V2
where the hand formula gives 0.228 A/V2 (0.77). The other points give 0.62 (slow_cold) to 0.87
(fast_hot). The hand figure leaves out the base and collector resistance and high injection,
which is why it reads high. tests/test_size.py holds the tt comparison to 0.7 to 1.1.

## Not done

- The runs are at schematic level with the inductor model. Nothing here is extracted, and the
  macro top with its inductor is not drawn. The fixed tank capacitor must be set again from the
  extracted tank (R18). The two spare codes at the top take up about 1.8% of 2fo of wiring
  capacitance until then.
- The drift runs use the calibrated codes of this run. Their residues (-0.15% at -40 C on the
  slow extreme, +0.03% at 125 C on the fast one) are not the worst case. The worst case is
  covered only by the calculation above.
- The other crossings of the specification's ranges (slow and cold at 1.32 V, fast and hot at
  1.08 V, MOS against HBT corners) were not run. The extremes were chosen by the frequency
  argument of R22, not by a search over every crossing.
- The common-mode resonance of the coupled tank (R17) was not placed or measured.
- Vin from the AC run has no second calculation that agrees. At the earlier 165 um Minj a
  one-off AC run of Minj alone gave 25.2 mV where the core's AC run gave 16.7 mV (run of
  2026-12-22), and the difference was traced to the tail node's swing. It was not repeated at
  44 um.
