# The inductor3 model

The divider's tank is the kit's centre-tapped spiral `inductor3` (SG13_dev PCell). The kit ships
no model for it and no field solver is installed, so darlock builds one from the geometry the
PCell draws. `darlock layout` writes it for the design's `tank_inductor` to
`build/spice/inductor3.spice`, which `signoff/ilfd2.toml` names in `spice.include`, and
`darlock inductor` writes and checks it for any geometry.

## Network

| element | between | value |
|---|---|---|
| L_a, R_a | LA and the tap point | half A: LA lead, inner and outer half turns, crossings |
| L_b, R_b | the tap point and LB | half B, the mirror of A |
| L_tap, R_tap | the tap point and LC | the centre-tap lead |
| K_ab, K_a_tap, K_b_tap | | coupling of the three parts |
| C_feed | LA and LB | TopMetal1 under TopMetal2 where they are not joined |
| C_ox, C_sub, R_sub | LA, LB and the tap point to B | oxide and substrate branches (Yue and Wong) |

The pins follow the kit's `inductor3` symbol: LA, LC, LB and B (substrate). The subcircuit
takes the symbol's w, s, d and nr_r but its values are those of the geometry it was written
for, which its first line names. A schematic that changes the geometry must rewrite the model.

## How the values are found

- The PCell is instanced in klayout.db at the asked geometry and its TopMetal2, TopMetal1 and
  TopVia2 shapes are read as drawn. Each shape is a trace of width w. Its centre line comes
  from pairing every edge with the opposite edge one width away, so the two unpaired edges are
  the ends.
- Shapes that touch on one layer, or overlap with TopVia2 cuts between layers, are joined where
  their centre lines cross (or at the foot of a T). The current path from LA to LC and from LC
  to LB is then the shortest path through these joins. The point where the two paths part is
  the tap point. Any drawn metal off both paths is refused.
- Partial inductances after Greenhouse: self inductance of each straight piece as a bar of
  w by t, mutual inductance of parallel pieces in closed form (with the side-by-side geometric
  mean distance on one layer), of pieces meeting at a corner in closed form, and of other
  inclined pieces by Gauss-Legendre quadrature over one piece of the closed inner integral.
  Perpendicular pieces do not couple. Heights, thicknesses and sheet resistances come from the
  kit's interconnect stack (`libs.tech/parasitics/itf/sg13g2_typ.itf`).
- L_a, L_b, L_tap and the three mutual terms are the block sums of that matrix. k is
  M_ab / sqrt(L_a L_b) and the differential inductance is L_a + L_b + 2 M_ab.
- Series resistance puts the current in one skin depth (Yue and Wong) at the model's
  frequency, 12 GHz unless `--frequency` says otherwise, on the TopMetal2 and TopMetal1 runs of
  each part. Each change of layer adds 1.1 ohm (the stack's TopVia2 figure) over its number of
  cuts.
- Oxide capacitance is the trace area over the oxide height of its layer, half of each half's
  area at each end. The substrate branch under it is the same area over an effective depth.
- Mohan's current-sheet expression for an octagonal spiral (Mohan, Hershenson, Boyd and Lee,
  "Simple Accurate Expressions for Planar Spiral Inductances") gives the second figure for the
  differential inductance, from d, the outer diameter the PCell draws and the turn count.

The closed forms are written once in sympy (`darlock/inductor/expressions.py`). They are printed
as Python into `darlock/inductor/formulas.py` (generated; `python -m darlock.inductor.expressions`)
and as the `.param` expressions of the subcircuit.

## Assumptions

- No field solver. The model knows nothing of current crowding at the corners, the proximity
  effect between turns, or eddy currents in the substrate. The datasheet will name the model
  as an assumption.
- The installed kit gives no substrate data. We take 50 ohm cm and an effective depth of
  20 um. At 10 ohm cm the planned geometry's Q at 12 GHz goes from 9.87 to 9.69 and its
  self-resonance from 96.2 to 96.0 GHz, so the choice moves the tank little.
- The skin-depth resistance carries the current on one face only, which errs high at 12 GHz.
- The stack's 1.1 ohm a TopVia2 cut dominates the resistance at narrow traces. At the PCell's
  default geometry (one cut at each change of layer) our dc resistance is 1.99 + 4.23 ohm,
  of which 4.4 ohm is vias, where the PCell's own estimate is 1.386 ohm. We have not found
  which is right.

## Odd turn counts

At an odd turn count the PCell draws the outermost turn open at the top, with TopVia2 cuts
that land on no TopMetal2. Both halves of that turn hang off the centre tap and carry no
current, so a three-turn inductor3 is a two-turn spiral with about 400 um of idle metal on LC
(w 5 um, d 84.76 um). darlock refuses odd turn counts. The plan's three-turn tank near 1.5 nH
is therefore a two-turn spiral of larger diameter here (below).

## Figures

Each row is one run of the command in its first column, in this tree on 2026-12-22, with
`--ac`. L_diff and k are the model's, and the ngspice columns are the AC run of the written
subcircuit (current-driven, LC and B grounded). k from ngspice is found from the differential
and common-mode inductance at 1 GHz, with the tap's own coupling taken out.

| command | L_diff pH | Mohan pH | L_half pH | k | k, ngspice | L_diff at 12 GHz pH | Q at 12 GHz | self-resonance GHz |
|---|---|---|---|---|---|---|---|---|
| `darlock inductor --w 2 --s 2.1 --d 25.84 --turns 2` (PCell default) | 200.0 | 213.9 | 81.0 / 79.7 | 0.244 | 0.244 | 200.0 | 1.46 | 760 |
| `darlock inductor --w 5 --s 2.1 --d 160 --turns 2` (planned) | 1485.6 | 1612.3 | 464.8 / 463.2 | 0.601 | 0.601 | 1508.8 | 9.87 | 96.2 |
| `darlock inductor --w 4 --s 2.1 --d 160 --turns 2` | 1526.2 | 1670.7 | 473.7 / 472.0 | 0.614 | 0.614 | 1544.2 | 8.43 | 110.1 |
| `darlock inductor --w 6 --s 2.1 --d 160 --turns 2` | 1451.8 | 1565.1 | 457.6 / 456.1 | 0.589 | 0.589 | 1480.6 | 11.90 | 85.8 |
| `darlock inductor --w 6 --s 2.1 --d 164.5 --turns 2` (sized) | 1500.7 | 1617.7 | 471.9 / 470.3 | 0.593 | 0.593 | 1531.9 | 12.00 | 83.8 |
| `darlock inductor --w 3 --s 2.1 --d 58.62 --turns 4` | 1742.8 | 1882.2 | 515.3 / 513.8 | 0.694 | 0.694 | 1764.9 | 5.37 | 104.7 |
| `darlock inductor --w 5 --s 2.1 --d 84.76 --turns 3` | refused, odd turn count | | | | | | | |

The planned geometry was the starting value of `designs/ilfd2.yaml`. `darlock size ilfd`
replaced it with the sized one, the highest Q of the two-turn spirals at 1.5 nH
(doc/ilfd_sizing.md). Its k of 0.593 is near the 0.6 at which review R17 found the
common-mode resonance near 2fo, and the sizing's lock runs use it. Neumann's integral gives
0.580 there.

## Second calculations

tests/test_inductor.py holds each of these. The figures are from the runs above and from the
test's own Neumann sum.

| figure | ours | second calculation | difference |
|---|---|---|---|
| Mohan at the PCell's default geometry | 213.9 pH | PCell's estimate 221.5 pH | -3.4% |
| L_diff, planned geometry | 1485.6 pH (partial sums) | 1612.3 pH (Mohan) | -7.9% |
| L_diff, four turns at w 3 um | 1742.8 pH | 1882.2 pH (Mohan) | -7.4% |
| k, four turns at w 3 um | 0.6935 | 0.6859 (Neumann's integral over the centre lines against a copy lifted by the section's mean distance) | +1.1% |
| k, planned geometry | 0.6008 | 0.5885 (the same Neumann sum) | +2.1% |
| Q at 12 GHz, planned geometry (ngspice) | 9.87 | 10.12 (omega L_diff over R_a + R_b) | -2.5% |
| self-resonance, planned geometry (ngspice) | 96.2 GHz | 96.2 GHz (L_diff against 1.84 fF: feed-through plus the two ends' oxide and substrate in series) | 0.0% |

Our partial sums come out 6 to 9% below Mohan's figure at every geometry run. The test bounds
the difference at 10%, Neumann's k at 3%, Mohan against the PCell at 5%, Q at 10% and the
self-resonance at 5%.
