# Bandgap benches in sign-off

`signoff run signoff/ilfd2.toml` holds the three reference rows of the specification and the
project's own rows `vref_startup_mismatch`, `vref_loop_margin` and `vref_startup_supply` on the
cell `bgr`. `bgr` has no layout yet, so signoff judges each row on the schematic netlist that
`darlock schematic` writes (build/netlist/bgr.spice) as the item ROW/schematic, and fails the
row itself as "no layout yet", which signoff/pending lists. The figures below come from the
`signoff run signoff/ilfd2.toml` of 2026-12-23 on the design that `darlock size bgr` wrote for
issue 24 (IREF of 56 fingers for the bias cell, Msb at 1/2 um, 1 fF on every node), with the
decks that read benches/bgr_conditions.inc (build/signoff/ilfd2/report.json and
spec/values.csv), unless another run is named. The vref_spread figures at slow_cold and fast_hot
come from the `signoff run signoff/ilfd2.toml` of 2026-12-24, the first after the locked row
named those corners. The sections on the emitter-count fault and on the cost name the earlier
runs they come from.

## Benches

Each bench is a plain ngspice deck in benches/ that instantiates `bgr` by name and feeds VDDA
from the corner's `{vdd}`. signoff supplies the kit's models at the corner, the temperature, the
seed and the netlist. Every deck includes benches/bgr_conditions.inc, which `darlock size bgr`
and benches/bgr_figures.py read as well. It holds IREF's drain at 0.067 V, the macro's IREF node
at tt (Rref's 25 mV and the drop of the bias cell's run switch), the supply ramp of 10 us and
the 50 us at which VREF is read, and sets `rshunt=1e12` (1 pA at 1 V on every node), without
which the temperature sweeps lose their pivots at the slow corners.

| bench | deck | runs | prints |
|---|---|---|---|
| tc | benches/tc.sp | DC sweep of temperature, -40 to 125 C in 5 C steps | vref_tc_ppm, (max - min) / (mean x 165 C), by benches/bgr_figures.py from the table |
| vref | benches/vref.sp | operating point | vref_v |
| startup | benches/startup.sp | operating point from the DC value of VDDA, then VDDA from 0 V to the corner's supply in 10 us, 50 us of transient from zero | settle_error_pct, the magnitude of VREF at 50 us against the operating point, by benches/bgr_figures.py |
| loop | command: benches/loop.py with the fixture benches/loop_bgr.sp and the nets pg and cg | operating point, then for each net an AC sweep from 10 Hz to 10 GHz (20 points a decade) with a voltage injection and one with a current injection | pg_margin_deg, cg_margin_deg, their crossovers, and margin_deg once for each loop |

benches/bgr_figures.py is the post script of tc and startup. It reads the tables that the deck
wrote with wrdata in the run's folder and refuses, with no figure, a missing, empty, short or
garbled table, a ramp that stops before 50 us, and an operating point that is not the working
state. The last is the state of review R9 with the HBTs off: there the drop across R1 is
microvolts, where a working core has dVbe across it, at least VT ln 8. The script asks for more
than one VT (20 mV at -40 C). tests/test_bgr_figures.py checks the box against a figure worked from its formula
with the maximum and the minimum in both orders, a settle error 1.01% from each side, the
working-state limit at -40 and 27 C, and each refusal.

The loop bench is a command, not a deck, because it changes the netlist: benches/loop.py
reads the netlist that signoff gives it, cuts the cell `bgr` at each named net with
darlock/loop.py (the drains of the MOS devices and the capacitors on the net go to a new node
NET_drive, the gates and resistors stay on NET, and a 0 V source and a current source stand in
the cut), and runs one deck with signoff's header, the cut netlist, the fixture and the sweeps.
Both loops stay closed at DC, so the operating point is the circuit's own. Middlebrook's double
injection gives T from the two ratios, and the margin is read where |T| crosses 1, the least of
several crossings. A missing variable or file, a failed run, a short or garbled table, a loop
that never rises above 1, one still above 1 at 10 GHz and one of positive feedback at 10 Hz
exit 1 with no figure. tests/test_loop.py checks the reader on two-pole loops just over and
just under 45 degrees, three crossings in both orders, and the double injection against a
circuit of known loop gain (tests/cases/loop/known.cir), within 1e-4 at every frequency. The
bench takes the fixture and the nets as arguments, so the bias cell's loop can run on it.

## Figures

| row | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| vref_tc, ppm/C | 16.79 | 25.40 | 27.51 | 40 |
| vref_startup, % | 0.00002 | 0.000005 | 0.00003 | 1 |
| vref_spread, sigma/mean over 40 samples | 0.286% | 0.771%, fails | 0.344% | 0.5% |
| vref_startup_mismatch, % over 40 samples | | worst 0.00002% (sample 7) | | 1 |

The own rows at the supply crossings, each corner's process and temperature at 1.08, 1.2 and
1.32 V:

| row | corner | 1.08 V | 1.2 V | 1.32 V | limit |
|---|---|---|---|---|---|
| vref_loop_margin, first loop (pg), deg | tt | 71.7 | 70.1 | 69.8 | 45 |
| | slow_cold | 83.4 | 65.2 | 64.8 | |
| | fast_hot | 75.5 | 75.2 | 75.1 | |
| vref_loop_margin, second loop (cg), deg | tt | 49.6 | 49.7 | 49.8 | 45 |
| | slow_cold | 49.8 | 50.1 | 50.1 | |
| | fast_hot | 50.9 | 50.9 | 51.0 | |
| vref_startup_supply, % | tt | 0.00001 | 0.00002 | 0.00002 | 1 |
| | slow_cold | 0.000005 | 0.00001 | 0.00001 | |
| | fast_hot | 0.00002 | 0.00003 | 0.00003 | |

The tc bench's boxes equal those of `darlock size bgr` (16.7905, 25.3995 and 27.5129 ppm/C in
designs/bgr.yaml) to the fourth digit, and the loop bench's margins those of its study (70.1,
65.2 and 64.8 degrees of the first loop at tt, and at slow_cold's process at 1.2 and 1.32 V):
the same decks and the same method, run by signoff and by the sizing.

VREF over the 40 samples at tt (seeds 1 to 40) has a mean of 0.30005 V and runs from 0.29848 to
0.30189 V. Its sigma/mean of 0.286% meets the row's 0.5%. Before the repair of issue 32 the same
seeds gave 0.483%. doc/bgr_sizing.md gives the 200-sample figure and the shares.

The row vref_startup_supply repeats, at each corner's own supply, the runs of vref_startup;
the two agree (0.000005% at slow_cold and 1.08 V in both). With the design before the repair,
`signoff sim signoff/ilfd2.toml startup --corner slow_cold --schematic --at vdd=1.2` gave a
settle error of 17.78%, and 2 of its 40 mismatch samples stopped near 11 us with a time step
too small (issue 32).

## Start-up at slow_cold

The runs of 2026-12-23 before issue 32 showed a slow start at slow_cold: on the design before
the start device Msb, VREF first reached 0.2 V 11 to 14 us after VDDA was up and then rang,
because the first amplifier's tail ran only on the standing current and slewed pg and its
capacitor at about 30 mV/us. Msb (0.15/5 um) drives current into nbias until current flows in
the HBTs. With the repair of issue 32 each tail is a 1:1 copy of nbias, so Msb's current
reaches the first tail whole and slews the 46.7 pF on pg; a trial with the tails at a quarter of
nbias left VREF at 0 V after 50 us at every corner (doc/bgr_sizing.md). At 0.15/5 um Msb still
left VREF arriving 43 to 47 us after the ramp's start at slow_cold (the runs of issue 24,
*Tail bias and the macro top*), so it is now 1/2 um: VREF settles within 1% by 14.2 us in every
startup run at slow_cold of this signoff run, and the largest error at 50 us over its 52
startup runs is 0.00003%.

## The emitter-count fault

The fault `array_emitters` (tests/faults/array_emitters.patch) gives every instance of the
single unit two emitters in designs/bgr.yaml. `make layout` draws it into the bgr netlist, and
signoff runs the tc bench on it. The signoff run of issue 32, on the design before IREF's change,
caught it on vref_tc/schematic at all three corners:

| case | tt | slow_cold | fast_hot |
|---|---|---|---|
| design | 16.03 | 25.50 | 25.14 |
| single unit Nx 2 (fault array_emitters, in CI) | 428.13 | 323.69 | 484.16 |
| first of the eight units Nx 2 (probe, outside CI) | 36.17 | 55.88 | 26.85 |

From the circuit's equations: doubling the single unit's emitter area at the same current lowers its Vbe by VT ln 2,
17.8 mV at 25 C. VREF is R3 times branch B's current, dVbe / R1 + Vbe_A / R2b, so it carries
that change twice: through dVbe with R3/R1 = 92.48/101.63 kOhm = 0.910, and through the CTAT
current with R3/R2b = 92.48/344.9 kOhm = 0.268 (designs/bgr.yaml). VREF falls by 1.178 x 17.8 = 21.0 mV at
25 C. The run at tt gave 17.2 mV (0.28281 V against 0.29999 V at 25 C), 18% less than the
calculated figure, where on the design before issue 32 the run gave 8% more (17.9 against 16.6 mV). We
have not found the cause; a kit model whose saturation current grows by less than Nx would
give a smaller run figure, but we did not check it. The fault is caught by a factor of ten
whichever figure holds.

The probe gives one of the eight units (XQB0_0 to XQB0_9) two emitters. That lowers Vbe of the
group by VT ln(9/8), 3.03 mV at 25 C, and raises dVbe by as much, which reaches VREF through
R3/R1 alone: +2.75 mV at 25 C from the equations, +2.72 mV in the run at tt (0.30272 V at 25 C).
doc/runs/emitters_probe.sh runs it with `signoff sim signoff/ilfd2.toml tc --schematic` on a
patched copy (build/probe/array_emitters_one_unit); it was run on 2026-12-23 on the design of
issue 32. It exceeds the row only at slow_cold, by 15.9 ppm/C (before issue 32, by 4.3), so
the TC row catches it on the schematic. It is a probe outside CI, not a planted fault, and its
figure after extraction is not known.

## Cost

The spec check of this run took 59 s on 8 cores, and the faults 18 s. On their own, `signoff
sim` of the loop bench took 5.5 s at tt, 11.5 s at slow_cold and 4.4 s at fast_hot for the three
supplies together, and the startup bench 41 s at slow_cold with its 40 samples. The rows now
take 52 startup runs, 9 loop runs, 120 operating points (40 samples at each corner since
vref_spread names all three) and 3 sweeps, and the fault 3 sweeps more. The 40 operating points
at slow_cold took 13.7 s in `signoff sim signoff/ilfd2.toml vref --corner slow_cold --schematic
--samples 40` on 2026-12-24, so the 80 added ones cost about half a minute on 8 cores. The run
before issue 32 counted about 6 min of single-thread time for the rest; the new rows add 9 loop
runs (at most some 11 s each) and 9 startup runs (about 6 s each), about 2.5 min, so some 4 to 5
min on the two cores of CI. These are counts of this run's times, not a benchmark.

Every bench here simulates the cell `bgr` alone, without the divider: on the schematic 145
npn13G2, 26 MOS instances carrying 75 fingers, 105 rppd segments and 7 cap_cmim, 283 devices
in all. The loop bench's run is one operating point and, for each of its two nets, two AC sweeps
of 161 points (10 Hz to 10 GHz at 20 a decade), 644 complex solutions of those 283 devices; its
9 runs in each signoff run are the R25 points of `vref_loop_margin`. `vref_startup_supply` adds
9 transients of 50 us at a 20 ns step on the same devices. After extraction each finger is its
own device unless our netlist joins them (R31): 75 fingers in place of 26 MOS instances, 332
devices, about 17% more than the schematic's; no run on an extracted `bgr` exists yet. The
divider benches, which will carry the cell beside the core, are counted in
`darlock:case:bgr_segment_cost` (doc/bgr_sizing.md).

## What was not done

- No run after extraction: `bgr` has no layout.
- IREF's drain is held at 0.067 V, its tt value, at every corner in these benches. In the
  macro it moves with the corner (doc/bias.md), and no bench of this file reads VREF there.
- The loop row runs every corner at all three supplies but not over mismatch samples; the 40
  samples at each loop's worst point are run by `darlock size bgr` (doc/bgr_sizing.md), not in CI.
- The probe on one of the eight units ran on the first unit only.
