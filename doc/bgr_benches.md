# Bandgap benches in sign-off

`signoff run signoff/ilfd2.toml` holds the three reference rows of the specification and the
project's own row `vref_startup_mismatch` on the cell `bgr`. `bgr` has no layout yet, so
signoff judges each row on the schematic netlist that `darlock schematic` writes
(build/netlist/bgr.spice) as the item ROW/schematic, and fails the row itself as "no layout
yet", which signoff/pending lists. The figures below come from the second of two `signoff run
signoff/ilfd2.toml` on 2026-12-23 (build/signoff/ilfd2/report.json and spec/values.csv), made
on the design with the start-up device Msb, unless another run is named. The first run, on the
design before Msb, is the one that showed the slow start below.

## Benches

Each bench is a plain ngspice deck in benches/ that instantiates `bgr` by name and feeds VDDA
from the corner's `{vdd}`. signoff supplies the kit's models at the corner, the temperature, the
seed and the netlist. IREF's drain is held at 0.4 V, where the bias cell will hold it at the
divider's tail node. Every deck sets `rshunt=1e12` (1 pA at 1 V on every node), without which
the temperature sweeps lose their pivots at the slow corners, as in `darlock size bgr`.

| bench | deck | runs | prints |
|---|---|---|---|
| tc | benches/tc.sp | DC sweep of temperature, -40 to 125 C in 5 C steps | vref_tc_ppm, (max - min) / (mean x 165 C), by benches/bgr_figures.py from the table |
| vref | benches/vref.sp | operating point | vref_v |
| startup | benches/startup.sp | operating point from the DC value of VDDA, then VDDA from 0 V to the corner's supply in 10 us, 50 us of transient from zero | settle_error_pct, the magnitude of VREF at 50 us against the operating point, by benches/bgr_figures.py |

benches/bgr_figures.py is the post script of tc and startup. It reads the tables that the deck
wrote with wrdata in the run's folder and refuses, with no figure, a missing, empty, short or
garbled table, a ramp that stops before 50 us, and an operating point that is not the working
state. The last is the state of review R9 with the HBTs off: there the drop across R1 is
microvolts, where a working core has dVbe across it, at least VT ln 8. The script asks for more
than one VT (20 mV at -40 C). tests/test_bgr_figures.py checks the box against a hand figure
with the maximum and the minimum in both orders, a settle error 1.01% from each side, the
working-state limit at -40 and 27 C, and each refusal.

## Figures

| row | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| vref_tc, ppm/C | 9.39 | 18.99 | 17.33 | 40 |
| vref_startup, % | 0.00001 | 0.0004 | 0.000003 | 1 |
| vref_spread, sigma/mean over 40 samples | 0.483% | | | 0.5% |
| vref_startup_mismatch, % over 40 samples | | worst 0.025% (sample 31) | | 1 |

The tc bench's boxes equal those of `darlock size bgr` (9.39119, 18.9898 and 17.331 ppm/C in
designs/bgr.yaml) to the fifth digit: the same sweep, run by signoff's deck and by the sizing's
own bench, with the box computed by benches/bgr_figures.py and by numpy.

VREF over the 40 samples at tt (seeds 1 to 40) has a mean of 0.30013 V and runs from 0.29592 to
0.30281 V. Its sigma/mean of 0.483% meets the row's 0.5% with 3% to spare. The first run, on the
design before Msb, gave 0.490% on the same seeds, and `darlock size bgr` gave 0.398% over seeds
7 to 46; the root sum of its groups' shares is 0.465% (doc/bgr_sizing.md). The spread between
the sets of seeds is what review R6 warned of: with the shares over their budgets, whether the
row holds is a matter of the draw. signoff/pending keeps the case
`darlock:case:bgr_spread_shares`.

## Start-up at slow_cold

The first run, on the design before Msb, met both start-up rows but late. In all 41 startup runs
at slow_cold (the corner and its 40 samples) VREF first reached 0.2 V between 21.4 and 24.1 us
after the ramp started, 11 to 14 us after VDDA was up, and then rang. In two samples VREF still
left 1% between 40 and 50 us (1.21% in sample 31 and 1.49% in sample 24), and sample 24 ended
0.273% off at 50 us. A copy of signoff's slow_cold deck with the inner nodes added to its wrdata
showed why: the start device Mst held na at 0.485 V through R2a while the HBTs, at -40 C, need
about 0.79 V, and nb stayed at 0 V until the mirror conducted. The first amplifier's tail ran
only on the standing current through XMps, so it slewed pg and its 50 x 50 um capacitor down
from VDDA at about 30 mV/us, and the mirror came on near 21 us.

The start-up now has a second device, Msb (0.15/5 um), on the same node s as Mst, which drives
current into nbias, and so into every amplifier tail, until current flows in the HBTs. It is off
in operation, and `darlock size bgr` gave the same TC, spread and copy errors with it
(doc/bgr_sizing.md). In the second run VREF first reaches 0.2 V between 12.1 and 12.8 us in all
41 runs at slow_cold, no sample leaves 0.25% between 40 and 50 us (worst 0.245%, sample 24), and
the worst error at 50 us is 0.025% (sample 31). At tt and fast_hot VREF passes half its final
value at 10.2 and 7.6 us (signoff sim of the startup bench on the same netlist).

## The emitter-count fault

The fault `array_emitters` (tests/faults/array_emitters.patch) gives every instance of the
single unit two emitters in designs/bgr.yaml. `make layout` draws it into the bgr netlist, and
signoff runs the tc bench on it. The run caught it on vref_tc/schematic at all three corners:

| case | tt | slow_cold | fast_hot |
|---|---|---|---|
| design | 9.39 | 18.99 | 17.33 |
| single unit Nx 2 (fault array_emitters, in CI) | 230.48 | 207.50 | 244.32 |
| first of the eight units Nx 2 (probe, outside CI) | 24.87 | 44.27 | 15.73 |

By hand: doubling the single unit's emitter area at the same current lowers its Vbe by VT ln 2,
17.9 mV at 27 C. VREF is R3 times branch B's current, dVbe / R1 + Vbe_A / R2b, so it carries
that change twice: through dVbe with R3/R1 = 97.29/148.96 kOhm = 0.653, and through the CTAT
current with R3/R2b = 97.29/348.49 kOhm = 0.279. VREF falls by 0.932 x 17.9 = 16.7 mV at 27 C,
in proportion to absolute temperature: 55.7 uV/C, 9.2 mV over 165 C, a box of 197 ppm/C about a
mean near 0.283 V. The run at tt gave VREF 17.9 mV lower at 25 C (0.28212 V against 0.30001 V)
and 11.3 mV of fall over the range, against 16.6 and 9.2 mV by hand, and boxes of 207 to
244 ppm/C, where the design's own curvature adds to the line.

The probe gives one of the eight units (XQB0_0 to XQB0_8) two emitters. That lowers Vbe of the
group by VT ln(9/8), 3.0 mV at 27 C, and raises dVbe by as much, which reaches VREF through R3/R1
alone: +2.0 mV at 27 C by hand, +2.06 mV in the run at tt (0.30207 V at 25 C), a slope of
6.6 uV/C, or 22 ppm/C added to the design's own curve. doc/runs/emitters_probe.sh runs it
with `signoff sim signoff/ilfd2.toml tc --schematic` on a patched copy
(build/probe/array_emitters_one_unit); it was run on the design before Msb and again after,
with the same figures. It exceeds the row only at slow_cold, by 4.3 ppm/C, so the TC row
catches it on the schematic, without margin. It is a probe outside CI, not a planted fault,
and its figure after extraction is not known.

## Cost

The spec check of the second run took 48 s on 8 cores, and the faults 46 s. One thread gives about
6.3 s for a startup run, 1.2 s for an operating point and 4.2 s for a temperature sweep. The rows
take 43 startup runs, 40 operating points and 3 sweeps, and the fault 3 sweeps more: about
6 min of single-thread time, or 3 min on the two cores of CI.

## What was not done

- No run after extraction: `bgr` has no layout.
- IREF's drain is held at 0.4 V at every corner. The bias cell will hold it at the tail node,
  0.18 to 0.60 V over the corners. `darlock size bgr` ran the mirror's copy error over 0.15 to
  0.75 V, but no bench runs VREF with IREF's drain at the corner's tail node.
- No loop-gain run of the bandgap's two amplifier loops was made.
- The probe on one of the eight units ran on the first unit only.
