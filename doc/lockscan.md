# Lock scan of the ilfd2 divider

`darlock lockscan` runs the divider of a sized YAML over a range of input frequencies. The
circuit is the one `darlock layout` draws, ilfd2_core with its band select, on the inductor3
model of its geometry, with 50 fF on each output, at schematic level. Minj's source has the sense cell's Rs
in it, and the gate bias that puts the sense voltage on Rs is an ideal source in the scan's own
deck. Each injection pin is driven from
50 mV peak open-circuit behind 50 ohm, 200 mVpp differential.

At each corner the scan first runs the sixteen band codes free-running and keeps the one whose
2fo is nearest the YAML's calibration target (24.288 GHz for designs/ilfd2.yaml). Then every
input gets one 35 ns transient. Lock is the decision of `darlock size ilfd`: every line of the
differential output other than fin/2 and its harmonics is at least 40 dB below fin/2, over the
last 10 ns, a whole number of output periods. The edges are the lowest and highest locked
inputs of the run of locked inputs around 2f_free. At tt each edge inside the range is then
bisected to 10 MHz. The predicted edges are 2f_free (1 +/- H0 a2 Vin / (2Q)), with H0/Q = L w
and the a2 and Vin that the sizing fitted at that corner ("24 GHz Low Power VCOs and Analog
Frequency Dividers", section III B).

## Scan of the committed design

    darlock lockscan designs/ilfd2.yaml --corners tt,ff,ss,slow_hot,fast_cold --fin 22e9:26.2e9:50e6 -o build/lockscan_wide

The run of 2026-12-23 on the design of issue 43 (Minj 60.5/0.13 um with Rs in its source,
four band bits) took about 9 min with `--jobs 7`.

| corner | code | 2f_free | lowest locked | highest locked | predicted low | predicted high | error low | error high |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 24.215 | 22.594 | 25.363 | 22.927 | 25.503 | -20.6% | +12.2% |
| fast_hot | 13 | 24.281 | 22.850 | 25.350 | 23.060 | 25.502 | -14.7% | +14.2% |
| slow_cold | 5 | 24.309 | 22.850 | 25.350 | 23.142 | 25.475 | -20.0% | +12.0% |
| slow_hot | 2 | 24.311 | 22.950 | 25.400 | 23.232 | 25.391 | -20.7% | -0.8% |
| fast_cold | 15 | 24.359 | 22.650 | 25.500 | 22.980 | 25.739 | -19.3% | +21.0% |

Frequencies are in GHz. The error is the size of the predicted offset from 2f_free less the
measured one, over the measured one. The tt edges are bisected to about 6 MHz. The other
corners' edges are grid points, so each lies up to 50 MHz short of the true edge. No corner has
an unlocked input between its edges. The plot is doc/lockscan_wide.png, copied from the
command's lockscan.png.

Every corner, the range's two extremes included, locks from 22.950 GHz or below to 25.350 GHz
or above, so 23.5 to 24.5 GHz is held with at least 550 MHz to spare on the low side (slow_hot)
and 850 MHz on the high side (fast_hot and slow_cold). The codes and edges agree with the
sizing's own edge search (doc/ilfd_sizing.md) within the 50 MHz grid. The window sits below
2f_free at each corner, and the prediction, which is one half-range for both sides, lands
between the two edges. It reads short on the low side by 15 to 21% and long on the high side by
up to 21% (short by 0.8% at slow_hot), inside the 30% of the stretch row edge_prediction at tt.
The design before the sense cell (Minj 44/0.13 um, commit 49be1fa) locked from 22.900 GHz or
below to 25.450 GHz or above, with errors of -10.8 to -18.5% and +3.9 to +24.4%.

The range of the command's default, `darlock lockscan designs/ilfd2.yaml` (tt, ff and ss, 23 to
25 GHz in 50 MHz steps, run of 2026-12-23 on this design with `--jobs 7`, doc/lockscan.png),
locks at every input at every corner, so its edges are the ends of the range and carry no error
and no second decision.

## Second decision

The phase of the output against fin/2 is taken once in every output period over 40 ns after
the 25 ns of settling, in a run of 65 ns. The point is locked while the phase stays within
pi/2 of where it started. It is made just inside and just outside the upper tt edge of the
wide scan (the lower one when the upper was not bisected).

| input | spectrum | phase span | spectrum says | phase says |
|---|---|---|---|---|
| 25.3625 GHz | -75.7 dBc | 0.00 rad | locked | locked |
| 25.3687 GHz | -5.8 dBc | 9.46 rad | not locked | not locked |

On the committed design the two decisions agree, as they did at 25.5375 and 25.5437 GHz on the
design of commit 49be1fa. On the earlier design (Minj 165/0.13 um,
three band bits, commit ee6b3a2) they disagreed just outside the upper tt edge: 25.1187 GHz
was locked by both (-52.2 dBc, 0.03 rad), and 25.1250 GHz was unlocked by the spectrum
(-29.8 dBc) and locked by the phase (0.47 rad). A longer run of 25.125 GHz at tt showed why:
the sideband was -29.8 dBc over 25 to 35 ns, -53.3 dBc over 45 to 55 ns and -76.7 dBc over 95
to 105 ns, so the divider does lock there, but it takes longer than the 25 ns the lock decision
allows. 25.13 GHz had not settled by 105 ns (-43.4 dBc), and 25.15 GHz slipped throughout. The
spectral edge was therefore conservative by up to about 10 MHz near the upper edge at tt. The
three lock points of the specification are 600 MHz or more inside the edges, where settling is
quick. The command reports a disagreement as DISAGREE and keeps the spectral decision.

## Speed

    .venv/bin/python benchmarks/lockscan_speed.py 8

The scan is 12 points at tt, with 16 calibration runs and 12 lock runs, and gives equal
results with one job and with eight. On this machine (8 cores), run of 2026-12-23 on the design
of commit 49be1fa:

| jobs | time | speed-up | share of N |
|---|---|---|---|
| 1 | 175.3 s | | |
| 8 | 27.1 s | 6.48 | 0.81 |

The sixteen calibration runs fill two rounds of eight, and the 12 lock runs a round and a half.
The earlier design, with eight calibration runs, gave 5.86 at 8 jobs (0.73 N) and 3.71 at 4
jobs (0.93 N) on the tree of commit ee6b3a2, and its two runs with one job differed by 19 s, so
the machine's load moves these figures. The run at 4 jobs was not repeated.

## Not done

- The scan is at schematic level. The macro's extracted netlist does not exist yet.
- The corners' edges other than tt's are not bisected.
- The settling time of the lock decision was not changed. The finding above stands as
  measured.
