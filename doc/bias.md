# Tail bias, the sense cell and the macro top

The divider's tail is regulated on a sense resistor (architecture, "Tail regulation"; review
R32). Minj's source leaves `ilfd2_core` on its port SENSE and goes to VSS through Rs in the
cell `sense`. The bias cell `bias` compares the voltage on Rs with IREF's voltage on Rref, eight
times Rs in the same cell, and drives Minj's common gate VB. The tail is therefore 8 x IREF, and
Minj's own threshold and length drop out of it.

Sizes are designs/sense.yaml and designs/bias.yaml, which `darlock schematic` draws as xschem
schematics and netlists. `darlock top` places them with `ilfd2_core`, the kit's `inductor3`
and `bgr` in the macro top `ilfd2`. None of the three has a layout yet, so signoff holds the
rows below on the schematic of `ilfd2`. Unless another run is named, the figures come from
`signoff run signoff/ilfd2.toml` of 2026-12-23 on this design (build/signoff/ilfd2/spec), with
Minj at 11 fingers as `darlock size ilfd` chose it (*Sizing of the ilfd2 divider core*).

## Sense cell

| part | devices | size | role |
|---|---|---|---|
| Rs | XRs0 to XRs7, rppd in parallel from SENSE to VSS | 10/3.6 um each, 100.5 ohm | 12.57 ohm in Minj's source, 25.1 mV at 2.0 mA at tt |
| Rref | XRref0, rppd from REF to VSS | one unit, 10/3.6 um | carries IREF: 248 uA gives 24.9 mV at tt |

| port | description |
|---|---|
| SENSE | Minj's source, and the Kelvin tap of Rs for the amplifier |
| REF | IREF's resistor, the amplifier's other input |
| VSS | ground, Rs's and Rref's common return |

The nine units are identical, so Rref over Rs is 8 at every rppd corner and in the rppd's
temperature coefficient, and only their mismatch (0.27% sigma for the ratio, architecture's
budget) and the wiring inside the sense loop move it. At schematic level SENSE is one net. The
Kelvin trees of R35 (identical feed and return trees, the tap at the roots of Rs's trees, Rref
returned at Rs's return point) belong to the layout, which is not drawn
(`darlock:cell:sense` in signoff/pending). A 10/3.6 um unit is 260 ohm/sq over 0.36 square
plus two heads of 3.5 ohm, 100.54 ohm, so Rs is 12.568 ohm; the sizing's run of Rs alone gives
25.12 mV at 2 mA, within 0.1% of that (tests/test_size.py).

`darlock top` checks Rref over Rs against the core's sized tail over the bandgap's sized IREF
(2 mA over 32 fingers of 7.8125 uA, 8.0) within 2%, refuses 7 and 9 (tests/test_bias.py),
and writes it as `mirror_ratio` to build/spice/ilfd2_bench.inc for the benches.

## Bias cell

| block | devices | sizes | role |
|---|---|---|---|
| amplifier bias | rhigh XRb into the PMOS diode XMpb; copies XMpt, XMpn, XMpc | 0.5/100 um; XMpb, XMpn, XMpc 4/2 um, XMpt 24/2 um in 6 fingers | about 2 to 3 uA a branch, no start-up needed |
| input pair | PMOS XMp1 (REF) and XMp2 (SENSEF) | 300/3.3 um, 30 fingers | inputs at 20 to 30 mV above VSS |
| sense filter | rhigh XRf, cap_cmim XCf | 0.5/2 um, 10 x 10 um | SENSEF, Rs's voltage without its 2fo ripple |
| fold | NMOS sinks XMs1, XMs2 biased from the diode XMnb | sinks 240/16 um in 24 fingers, XMnb 60/16 um in 6 | long sinks at low gm/Id, folding nodes 0.17 to 0.22 V |
| cascodes | NMOS XMc1, XMc2 from the diode XMnc over rhigh XRx | 30/8 um; XRx 0.5/30 um | hold the folding nodes |
| output mirror | PMOS XMm1 (diode) and XMm2 onto VB | 32/8 um | single-ended output |
| compensation | cap_cmim XCc on VB | 60 x 60 um | dominant pole ahead of the core's rhigh (R11) |
| hold | inverters XMh1 to XMh3 on VDDA, rhigh XRd, cap_cmim XCd; switches XMswp/XMswn (VB to IREF), XMrp/XMrn (VB to the replica's drain), XMrun (IREF to REF) | 0.5/100 um, 20 x 20 um; switches 2/0.13 um, XMrun 4/0.13 um | park VB while VCC is low |
| replica | XMrep0, drain rd, gate VB | one finger of Minj, 5.5/0.13 um | diode at IREF while VCC is low (R15, R23) |

| port | direction | description |
|---|---|---|
| VDDA | supply | 1.2 V, shared with bgr |
| VCC | input | the divider's supply, sensed on two gates only |
| IREF | input | the bandgap's reference current |
| REF | output | IREF on to Rref while VCC is up |
| SENSE | input | the Kelvin tap of Rs |
| VB | output | Minj's gate bias, through the core's rhigh |
| VSS | ground | |

The inputs sit at 20 to 30 mV, so the pair is PMOS, and it folds into long NMOS sinks
(R34). Diode-connected loads can't be long enough for a low offset without leaving the pair
no headroom; the sinks take the offset's share at a low gm/Id and the cascodes keep the folding
nodes near 0.2 V. Devices whose currents are copied from one another are drawn of one finger
(`SHARED_FINGER` in darlock/bias.py): the kit's narrow-width shift of a finger moves a
weak-inversion copy by a large factor, which an earlier try of this amplifier showed. The
bandgap and the bias cell together draw 0.372 mA from VDDA at tt, 0.325 at slow_cold and
0.418 at fast_hot, IREF included (doc/runs/bias_study.py, supply), within the plan's 0.5 mA.

While VCC is low, the hold joins VB to IREF and to the replica's drain, so the replica is a
diode carrying IREF and VB sits at the gate voltage of one finger of Minj at IREF at that
corner. XMrun is open then, so no IREF reaches Rref. When VCC crosses the first inverter's
threshold the RC of XRd and XCd holds the gate joined for some 0.3 us, and then the loop takes
over. Minj starts near 11 x IREF less its degeneration by Rs, and the loop brings it to
8 x IREF.

### Offset

doc/runs/bias_offset_mc.py runs the bias cell alone, with REF held at the sense voltage and
SENSE swept by 3 mV about it, over 200 mismatch samples (seeds 1 to 200, MOS and resistor
mismatch), and reads SENSE - REF where VB sits at the macro's gate of the corner (0.668 V at
tt, 0.756 V at slow_cold). Run of 2026-12-23 on this design:

| corner | mean | sigma | share of a 20 mV sense | of 30 mV | worst of 200 | gain, median |
|---|---|---|---|---|---|---|
| tt | +0.035 mV | 0.169 mV | 0.84% | 0.56% | 0.458 mV | 1338 |
| slow_cold | -0.116 mV | 0.167 mV | 0.84% | 0.56% | 0.597 mV | 1390 |

Both are within R34's aim of 0.2 mV at 20 mV (0.3 mV at 30 mV). The gain is the slope of VB
against SENSE - REF there; the least of the 200 samples is 1218. The loop gain is that times
gm Rs, near 0.2 with Minj at its operating point.

### Ceiling

The first run of `darlock size ilfd` on this amplifier (output mirror 8/8 um) took the ceiling
as the highest VB that the amplifier reaches with SENSE at VSS: 1.08 V at slow_cold and
1.024 V at slow_hot. Minj came out at 6 fingers, with 168 mV to spare, and the crossings run
below gave -2.96% of tail error at slow_hot without mismatch and -4.10% in the worst of 40
samples. At slow_hot the amplifier's gain at the VB that 6 fingers needs (0.80 V) was 90,
against 1275 at tt: the 8/8 um mirror's diode sat at 0.64 V of gate voltage there, so the
output device left saturation long before VB reached its top. The cell's static error at that
VB was 0.89 mV alone, of the order of the 0.70 mV between SENSE and REF in the crossings run
(trial runs of the cell alone on a swept SENSE, not kept).

Two changes followed. The mirror is 32/8 um, which more than halves the error at 0.80 V
(0.33 mV; 16/4, 24/6, 32/4, 48/8, 64/8 and 64/16 um were tried and gave 0.32 to 0.37 mV; a longer
cascode bias resistor XRx, 40 and 50 um, raised the folding nodes but cost the pair its
headroom at fast_hot, where the gain fell to 233 and 38). And the ceiling is now the highest VB
at which the amplifier holds SENSE within 1% of REF: the sizing's deck holds SENSE at 0.99 of
REF and reads VB (darlock/templates/ceiling.cir.j2). A sweep of a source between SENSE and
REF gives the same VB within 3 mV (tests/test_size.py). With it the ceiling is 0.968 V at tt,
0.916 V at slow_cold, 0.741 V at slow_hot, 0.947 V at fast_hot, 1.135 V at fast_cold and
0.853 V at the crossing, and the sizing chose 11 fingers (*Sizing of the ilfd2 divider core*).

## Tail current

The programmed value is Rref over Rs times IREF as the bandgap delivers it at the same corner.
The bias bench (benches/bias.sp) places a second `bgr` beside the macro, sweeps its IREF drain
from the operating point up and down, and reads its current at the voltage of the macro's own
IREF node, about 0.067 V (REF's 25 mV and XMrun's drop). The sweeps start from the operating
point, because a second operating point failed to converge in 2 of 40 samples in an earlier
design, and the bench sets gmin to 1e-13, because the operating point itself failed in one
sample with the default. benches/bias_figures.py compares VCC's current with 8 times that, and
refuses an operating point with either bandgap in the state of R9, a ratio not above 1, or a
sense voltage more than 10% from REF's.

| corner | tail current, mA | IREF, uA | sense, mV | REF, mV | tail error |
|---|---|---|---|---|---|
| tt | 1.9840 | 247.73 | 24.921 | 24.894 | +0.11% |
| slow_cold | 1.7336 | 217.78 | 23.684 | 23.802 | -0.49% |
| fast_hot | 2.1162 | 261.78 | 24.392 | 24.140 | +1.05% |

These are the bias bench's corner runs (`signoff sim signoff/ilfd2.toml bias --corner C
--schematic --samples 0`). The error is the amplifier's static error at each corner's VB: at
fast_hot VB is 0.558 V, below the amplifier's balance near 0.66 V, and SENSE sits 0.25 mV above
REF. The tail moves with IREF by -12.6% and +6.7% from tt. The specification's tail row is held
by the divide bench, which is not built yet.

Over 40 mismatch samples at tt (the own row `tail_current_mismatch`, seeds 1 to 40) the signed
error has a mean of +0.05% and a sigma of 0.64%, and the worst is +1.17% (sample 6), against
the 5% of the row. The same 40 seeds at the other two corners (`signoff sim
signoff/ilfd2.toml bias --corner C --schematic --samples 40`, runs of 2026-12-23) gave a sigma
of 0.99% and a worst of -2.35% (sample 32) at slow_cold, and 0.70% and +2.31% (sample 19) at
fast_hot. slow_cold spreads widest, so the own row now runs tt and slow_cold. The second bandgap draws its own samples, so its IREF differs from the
macro's; its IREF spreads by 0.26% of the mean. SENSE - REF spreads by 0.144 mV sigma over the
40 samples, near the amplifier's own 0.169 mV. The mirror design that this replaces gave a
sigma of 3.98% and a worst of 9.88% on the same row (doc/runs/tail_mirror_mc.py and the
design of issue 24).

### Crossings

doc/runs/tail_crossings.py ran the bias bench once outside CI at the passive crossing of R33
and at the range's two frequency extremes, without mismatch and over 40 mismatch samples each
(seeds 1 to 40; MOS, resistor, capacitor and HBT mismatch), run of 2026-12-23 on this design:

| point | nominal | mean of 40 | sigma | worst | over 5% |
|---|---|---|---|---|---|
| slow_cold_res_bcs (ss, cap and hbt wcs, res bcs, -40 C, 1.08 V) | -0.65% | -0.54% | 1.16% | -2.74% (sample 32) | 0 |
| slow_hot (ss, cap and hbt wcs, res bcs, 125 C, 1.08 V) | -0.67% | -0.69% | 0.70% | -1.98% (sample 36) | 0 |
| fast_cold (ff, cap and hbt bcs, res wcs, -40 C, 1.32 V) | +0.52% | +0.41% | 1.04% | +3.24% (sample 3) | 0 |

The sigma is larger at -40 C than at tt (1.04 to 1.16% against 0.64%), as at slow_cold, and
the widest is at the crossing, which is not a corner of the specification and stays outside
CI. The worst of the 120 samples, 3.24%, is within 5%. The first
design's figures at the same points (Minj at 6 fingers, mirror 8/8 um) were -1.15% and -3.25%
worst at the crossing, -2.96% and -4.10% worst at slow_hot and +0.17% and +2.86% worst at
fast_cold.

## Bias loop

The loop bench (benches/loop.py with the fixture benches/loop_bias.sp) cuts the bias cell's
port VB: the amplifier's output, XCc and the hold switches on the driving side, and everything
outside the cell (the core's rhigh, Minj's gate, the coupling capacitors, Rs and the 50 ohm
injection ports) on the load side. The loop through the core, in which a higher tail current
lowers the tail node, crosses the same port, so T holds both.

| corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt | 67.7 deg | 64.4 deg | 62.2 deg |
| slow_cold | 68.0 deg | 62.9 deg | 60.1 deg |
| fast_hot | 68.9 deg | 66.6 deg | 65.0 deg |

The least is 60.1 degrees against the own row's 45. rhigh follows the corners' res, so
slow_cold holds it at wcs and fast_hot at bcs. doc/runs/bias_study.py ran the other rhigh
corner at each (run of 2026-12-23):

| point | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt, res bcs | 67.7 deg at 0.54 MHz | 64.2 deg at 0.67 MHz | 62.1 deg at 0.76 MHz |
| tt, res wcs | 67.7 deg at 0.42 MHz | 64.5 deg at 0.51 MHz | 62.3 deg at 0.57 MHz |
| slow_cold, res bcs | 68.7 deg at 0.49 MHz | 63.1 deg at 0.66 MHz | 60.5 deg at 0.77 MHz |
| fast_hot, res wcs | 70.1 deg at 0.44 MHz | 67.9 deg at 0.50 MHz | 66.5 deg at 0.55 MHz |

The least of both rhigh corners is 60.1 degrees (slow_cold, res wcs, 1.32 V).

## VCC after VDDA

The bench vcc_late ramps VDDA from 0 V in 10 us and steps VCC from 0 V at 60 us, once the
bandgap has settled, in 100 ns. It runs with a 1 ns step limit, which does not resolve the
12 GHz tank, so the oscillation does not build up and VCC's current is the bias's own. The
locked rise of 10 to 20% (R4) would come on top.

| corner | VB before the step | peak into VCC | settled | VB settled |
|---|---|---|---|---|
| tt | 0.653 V | 2.06 mA | 1.98 mA | 0.667 V |
| slow_cold | 0.690 V | 1.77 mA | 1.73 mA | 0.748 V |
| fast_hot | 0.587 V | 2.47 mA | 2.12 mA | 0.558 V |

VB is read from the bench's own table, 0.1 us before the step and at the end. The own row
`bias_vcc_late` holds the peak within the core current's 3 mA. At fast_hot the replica's gate
for IREF lies above the regulated gate, so Minj's 11 fingers start 16% high until the loop
takes over. With VCC stepped 10 us after the ramp (doc/runs/bias_study.py, vcc_early) the
peaks are 2.06 mA at tt, 1.77 mA at slow_cold and 2.45 mA at fast_hot.

A slow ramp of VCC was not run. The hold releases when VCC crosses the first inverter's
threshold, near half of VDDA, before the pair conducts, so in a ramp much slower than the
release delay the amplifier can again drive VB up until the sense voltage rises.

## IREF's drain

IREF's drain now sits near 0.067 V, not at the tail node, so benches/bgr_conditions.inc holds
the bandgap benches' IREF drain there (`iref_v`). In the signoff run above the bandgap's rows
read as before to the figures of signoff/pending: box TC 16.79 ppm/C at tt, 25.40 at slow_cold
and 27.51 at fast_hot, sigma/mean 0.286% over 40 samples, the second loop's least margin
49.8 degrees (tt at 1.08 V). `darlock size bgr` was not run again for this drain voltage, so
its copy-error table in *Bandgap sizing* is still taken over the old tail node range.

## CI cost

The benches add to every CI run 80 + 3 operating points of the macro with a second bandgap
(bias, 40 samples at tt and 40 at slow_cold), 9 AC runs of the macro (bias_loop) and 3
transients of 80 us at a 1 ns limit (vcc_late). The sense cell adds nine rppd instances to
each. The macro's schematic netlist holds 352 instances, 627 counting each MOS finger
and rppd segment (ilfd2_core 27 and 99, bgr 283 and 372, bias 33 and 147, sense 9 and 9, from
build/netlist), plus the inductor model; the bias bench adds a second bgr, so each of its runs
simulates 635 instances or 999 fingers and segments, an operating point and two DC sweeps of
IREF's drain (47 and 14 points). The bias cell is 147 of those fingers. The 40 samples at
slow_cold are new with this design: `signoff sim` ran them alone in 5 min 50 s on 8 cores (fast_hot's 40 took 1 min 50 s), and the signoff run's spec group took
399 s on 8 cores with them against 246 s without, so they add some 150 s on 8 cores, up to
20 min of single-thread time and about 10 min on the two cores of CI.

## What was not done

- No layout of `sense`, `bias` or `ilfd2`, so nothing after extraction, and the Kelvin tap of
  R35 with parasitics = "rc" is not drawn.
- The divide bench, which reads the tail over free-running periods with the loop settled
  first (R36), is not built.
- A VCC ramp slower than a step, and VCC falling while VDDA stays.
- The tail over mismatch at fast_hot and slow_cold, where the crossings suggest a wider
  spread than at tt, is not in CI: the own row runs tt only.
