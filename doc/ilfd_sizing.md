# Sizing of the ilfd2 divider core

The divider's sizes in designs/ilfd2.yaml are written by

    darlock size ilfd --fin 24e9 --ratio 2 --vinj 0.2 --itail 2m -o designs/ilfd2.yaml

Every figure below comes from that run on this tree (2026-12-22, 247 ngspice runs, 8 min 22 s
on 6 jobs, seed 1), and the YAML's `sizing` section holds them all. Each run has its own
folder under build/size/ilfd with its deck, so any of them can be run again.

## Circuit

The core is the npn13G2 pair (Nx 4) on an inductor3 tank with its centre tap at VCC. Minj
(sg13_lv_nmos, 0.13 um) carries the whole 2.0 mA tail and takes the injection on its gate
through a MIM coupling capacitor. There is no Mtail, because the sizing found no use for a
second tail device. Each output has a fixed MIM capacitor to VSS and three binary band-select
bits, each a MIM capacitor to a switch node and an sg13_lv_nmos switch to VSS driven from
CAL0 to CAL2. An rppd resistor across the outputs sets the loaded Q.

| part | size | how it was chosen |
|---|---|---|
| inductor3 | w 6 um, s 2.1 um, d 164.5 um, 2 turns | L_diff nearest 1.5 nH, highest Q of w 4, 5 and 6 um |
| Minj, Mdummy | 165/0.13 um, 30 fingers | fewest fingers that keep 97% of the current at 0.18 V |
| coupling capacitor | 20 x 20 um | smallest whose gate amplitude is within 95% of the 30 um one |
| bias resistor | rhigh 0.5 x 10 um | kept |
| load resistor | rppd 10 x 6.3 um | 350 mVpp at the corner of least swing |
| tank capacitor | 7.55 x 7.55 um | centres the band codes on the corners' needs |
| band bit 0, 1, 2 | 2.26, 3.21, 4.57 um square; switch 5.29 um, 1, 2 and 4 fingers | step 1.25% of 2fo; switch omega R_on C of 0.1 at slow_cold |

The tank model is the inductor3 model of doc/inductor.md for this geometry: L_diff 1500.7 pH,
k 0.593, Q 12.4 at 12 GHz from its series resistance. Three widths were built to the same
inductance (w 4 um, d 157.5 um, Q 8.5; w 5 um, d 161.5 um, Q 10.2; w 6 um, Q 12.4).

## Tail and swing

The gate bias of Minj is set at each corner so that the core draws 2.0 mA at DC. It is 0.543 V
at tt, 0.642 V at slow_cold and 0.413 V at fast_hot, with the tail node at 0.376, 0.190 and
0.598 V. At slow_cold every Minj from 30 to 54 fingers kept 97.5 to 97.7% of its current at
0.18 V against 0.2 V, so the narrowest, with the least gate capacitance, was taken.

The swing is set by the load resistor, because the inductor alone (Q 12) would let the pair
swing far beyond the 0.4 V peak that keeps its base-collector junctions off. The swing was run
at each corner for rppd lengths of 4 to 16 um. fast_hot gives the least (327 mVpp at 6 um,
475 mVpp at 8 um), so the length was set for 350 mVpp there. The plan sized for 400 mVpp at
slow_cold. An earlier version of this command did so, and its run of the same day left
258 mVpp at fast_hot.

| corner (model k) | free-running swing | locked swing at 23.5 / 24 / 24.5 GHz | core current locked |
|---|---|---|---|
| tt | 419 mVpp | 433 / 449 / 454 mVpp | 2.115 to 2.129 mA |
| slow_cold | 493 mVpp | 501 / 533 / 525 mVpp | 2.199 to 2.265 mA |
| fast_hot | 339 mVpp | 357 / 373 / 378 mVpp | 2.061 to 2.069 mA |

The swing is the differential peak to peak over the last 10 ns of a 35 ns run. The core
current is the mean into VCC over the same window, against the 3 mA limit.

## Band select and calibration target

The band was laid out from free-running runs at two fixed capacitances at each corner and
coupling, and one run with every bit on. The first layout left slow_cold 2.7% from the target
because the switches' off-state capacitance had been estimated on the starting band, so a
second one was made. Its step is 1.25% of 2fo, and its eight codes cover the corners and all
three couplings with every residue at most 0.55%, against 0.75% allowed.

The calibration target is the free-running 2fo that centres the lock window on 24 GHz. The
edge search at tt put the window's centre 174 MHz below 2f_free, so the target is 24.174 GHz.
The calibration then picks, at each corner, the code whose free-running 2fo is nearest to it.

| corner | free-running 2fo of codes 0 to 7 (GHz, model k) |
|---|---|
| tt | 24.834 24.580 24.272 24.033 23.714 23.490 23.218 23.005 |
| slow_cold | 24.183 23.921 23.605 23.358 23.032 22.800 22.522 22.303 |
| fast_hot | 25.559 25.318 25.021 24.792 24.483 24.267 24.002 23.798 |

slow_cold sits at code 0, the top of the band, 0.03% from the target. A colder or slower part
than the corner would need a code above the band.

## Lock study

Each injection pin is driven from 50 mV peak open-circuit behind 50 ohm, in antiphase (200 mVpp
differential), with 50 fF on each output. The supplies and the gate bias are ideal sources in
the bench, never in the cell. Lock is called when every line of the differential output other
than fin/2 and its harmonics is at least 40 dB below fin/2, over 10 ns of whole output periods
after 25 ns. The edges are bisected to 0.047% from twice the free-running frequency of the
calibrated code.

| corner | k | code | 2f_free | lower edge | upper edge | below 2f_free | above 2f_free | 23.5 / 24 / 24.5 GHz |
|---|---|---|---|---|---|---|---|---|
| tt | 0.593 (model) | 2 | 24.272 | 23.072 | 25.120 | 4.95% | 3.49% | locked at all three |
| tt | 0.50 | 2 | 24.290 | 23.601 | 24.956 | 2.84% | 2.74% | 23.5 lost |
| tt | 0.75 | 5 | 24.080 | 22.562 | 25.350 | 6.31% | 5.27% | locked at all three |
| slow_cold | 0.593 (model) | 0 | 24.183 | 23.066 | 24.982 | 4.62% | 3.31% | locked at all three |
| slow_cold | 0.50 | 0 | 24.177 | 23.514 | 24.806 | 2.74% | 2.60% | 23.5 lost |
| slow_cold | 0.75 | 3 | 24.068 | 22.618 | 25.258 | 6.02% | 4.95% | locked at all three |
| fast_hot | 0.593 (model) | 5 | 24.267 | 23.090 | 25.103 | 4.85% | 3.45% | locked at all three |
| fast_hot | 0.50 | 5 | 24.306 | 23.651 | 24.938 | 2.70% | 2.60% | 23.5 lost |
| fast_hot | 0.75 | 7 | 24.181 | 22.758 | 25.422 | 5.88% | 5.13% | locked at all three |

Frequencies are in GHz. With the model's k every corner locks at the three points, and the
nearest edge is 410 MHz from its lock point (the lower edge at fast_hot, 23.090 against
23.5 GHz). The half-range on
each side of 2f_free is 3.31% or more against the 2.85% needed.

With k forced to 0.5 the window shrinks to 2.60 to 2.84% on each side at every corner, below
the 2.85% needed, and 23.5 GHz is lost at all three. The whole window is then 5.3 to 5.6% wide,
so no calibration target and no fourth band bit can hold both 23.5 and 24.5 GHz. k = 0.75
widens it. The model's k was checked against Neumann's integral over the centre lines
(doc/inductor.md), which gives 0.580 at this geometry (tests/test_inductor.py), so k = 0.5
lies far outside that check. The case stands in signoff/pending as `darlock:case:lock_k_low`.

## Predicted edges

a2 is fitted from a DC sweep of the sized core at each corner with Minj in place: the outputs
are forced to VCC plus and minus vd/2 (each base sits on the opposite collector, as in the
core), and vd from -0.6 to 0.6 V is swept against Minj's gate over its bias plus and minus
40 mV. a2 is the line at fo of the tank's current (half the pair's differential current) that a
gate tone at 2fo adds, per gate volt and per volt of output amplitude, at the free-running
amplitude and the strongest phase. Vin is the gate amplitude at fin from an AC run of the
core at its operating point. The documents' relation, |dw/wr| = H0 a2 Vin / (2Q) with
H0/Q = L w ("24 GHz Low Power VCOs and Analog Frequency Dividers", section III B), then gives
the half-range.

| corner | a2 (A/V2) | Vin | predicted | transient, below / above 2f_free |
|---|---|---|---|---|
| tt | 0.0434 | 16.7 mV | 4.16% | 4.95% / 3.49% |
| slow_cold | 0.0428 | 16.2 mV | 3.96% | 4.62% / 3.31% |
| fast_hot | 0.0400 | 17.9 mV | 4.10% | 4.85% / 3.45% |

At tt the prediction is 0.84 and 1.19 times the two transient edges, inside the factor of 2
that the command needs before it writes the YAML. The relation gives one half-range for both
sides, so it cannot show the window's offset from 2f_free.

As the check against a hand figure, the small-signal mixed derivative d2 i_d / dvg dvd at
vd = 0 is compared with Minj's gm times the pair's conversion, 1 / (2 nf VT), degenerated by
the 7.13 ohm emitter resistance of the kit's npn13G2 at Nx 4. At tt the fit gives 0.279 A/V2
where the hand formula gives 0.362 A/V2 (0.77), at slow_cold 0.292 against 0.471 (0.62) and
at fast_hot 0.217 against 0.250 (0.87). The hand figure leaves out the base and collector resistance and
high injection, which is why it reads high. tests/test_size.py holds the tt comparison to
0.7 to 1.1.

## Not done

- The runs are at schematic level with the inductor model. Nothing here is extracted, and the
  macro top with its inductor is not drawn.
- The common-mode resonance of the coupled tank (R17) was not placed or measured. Its effect
  is inside the lock runs over k, and it is why the window sits below 2f_free.
- Vin from the AC run has no second calculation that agrees. An AC run of Minj alone at tt (a
  one-off deck, not kept), with its drain held at the tail voltage, gives a gate impedance of
  0.61 - j34.3 ohm at 24 GHz (193 fF). Through the 50 ohm source and the 603 fF coupling capacitor that is 25.2 mV
  at the gate, against 16.7 mV in the core's AC run. In the core the tail node swings 31 mV at
  24 GHz for 16.7 mV on the gate, so Minj's gate-drain capacitance is multiplied and loads the
  gate further. That was read from the core's AC run (build/size/ilfd/gate_tt) and not
  followed up. The gate line in the locked runs reads 10.8 to 30 mV, because the tail's 2fo
  ripple reaches the gate the same way.
- The band's coverage beyond the three corners (slow_cold sits at code 0) and the crossings of
  the specification's ranges were not run.
