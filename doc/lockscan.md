# Lock scan of the ilfd2 divider

`darlock lockscan` runs the divider of a sized YAML over a range of input frequencies. The
circuit is the one `darlock layout` draws, ilfd2_core with its band select, on the inductor3
model of its geometry, with 50 fF on each output, at schematic level. The gate bias that sets
the 2.0 mA tail is an ideal source in the scan's own deck. Each injection pin is driven from
50 mV peak open-circuit behind 50 ohm, 200 mVpp differential.

At each corner the scan first runs the eight band codes free-running and keeps the one whose
2fo is nearest the YAML's calibration target (24.174 GHz for designs/ilfd2.yaml). Then every
input gets one 35 ns transient. Lock is the decision of `darlock size ilfd`: every line of the
differential output other than fin/2 and its harmonics is at least 40 dB below fin/2, over the
last 10 ns, a whole number of output periods. The edges are the lowest and highest locked
inputs of the run of locked inputs around 2f_free. At tt each edge inside the range is then
bisected to 10 MHz. The predicted edges are 2f_free (1 +/- H0 a2 Vin / (2Q)), with H0/Q = L w
and the a2 and Vin that the sizing fitted at that corner ("24 GHz Low Power VCOs and Analog
Frequency Dividers", section III B).

## Scan of the committed design

    darlock lockscan designs/ilfd2.yaml --corners tt,ff,ss --fin 22.5e9:25.5e9:50e6 -o build/lockscan_wide

| corner | code | 2f_free | lowest locked | highest locked | predicted low | predicted high | error low | error high |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 24.272 | 23.069 | 25.119 | 23.263 | 25.282 | -16.1% | +19.2% |
| fast_hot | 5 | 24.267 | 23.100 | 25.100 | 23.272 | 25.262 | -14.7% | +19.5% |
| slow_cold | 0 | 24.182 | 23.100 | 24.950 | 23.225 | 25.140 | -11.5% | +24.8% |

Frequencies are in GHz. The error is the size of the predicted offset from 2f_free less the
measured one, over the measured one. The tt edges are bisected to 6.25 MHz. The other corners'
edges are grid points, so each lies up to 50 MHz short of the true edge. No corner has an
unlocked input between its edges. The plot is doc/lockscan_wide.png, copied from the command's
lockscan.png.

Every corner locks from 23.100 GHz or below to 24.950 GHz or above, so 23.5 to 24.5 GHz is held
at all three with at least 400 MHz to spare on the low side (fast_hot and slow_cold) and
450 MHz on the high side (slow_cold). The window sits below 2f_free at each corner, as R17
found, and the prediction, which is one half-range for both sides, lands between the two
edges. It reads short on the low side by 11 to 16% and long on the high side by 19 to 25%,
inside the 30% of the stretch row edge_prediction at tt.

The range of the command's default, `--fin 23e9:25e9:50e6` (doc/lockscan.png), gives the same
lower edges. Its upper edges at tt and fast_hot lie at the end of the range, so the table marks
them as bounds (>=25.000) and gives them no error. Its second decision was made at the tt lower
edge: 23.0688 GHz was locked by both decisions (-50.4 dBc, phase span 0.03 rad) and 23.0625 GHz
unlocked by both (-4.4 dBc, 9.18 rad).

## Second decision

The phase of the output against fin/2 is taken once in every output period over 40 ns after
the 25 ns of settling, in a run of 65 ns. The point is locked while the phase stays within
pi/2 of where it started. It is made just inside and just outside the upper tt edge of the
wide scan (the lower one when the upper was not bisected).

| input | spectrum | phase span | spectrum says | phase says |
|---|---|---|---|---|
| 25.1187 GHz | -52.2 dBc | 0.03 rad | locked | locked |
| 25.1250 GHz | -29.8 dBc | 0.47 rad | not locked | locked |

The two decisions disagree just outside the edge. A longer run of 25.125 GHz at tt showed why:
the sideband was -29.8 dBc over 25 to 35 ns, -53.3 dBc over 45 to 55 ns and -76.7 dBc over 95
to 105 ns, so the divider does lock there, but it takes longer than the 25 ns the lock decision
allows. 25.13 GHz had not settled by 105 ns (-43.4 dBc), and 25.15 GHz slipped throughout. The
spectral edge is therefore conservative by up to about 10 MHz near the upper edge at tt. The
three lock points of the specification are 400 MHz or more inside the edges, where settling is
quick. The command reports a disagreement as DISAGREE and keeps the spectral decision.

## Speed

    .venv/bin/python benchmarks/lockscan_speed.py 8
    .venv/bin/python benchmarks/lockscan_speed.py 4

Both scans are 12 points at tt, with 8 calibration runs and 12 lock runs, and both give equal
results with one job and with N. On this machine (8 cores):

| jobs | time | speed-up | share of N |
|---|---|---|---|
| 1 | 100.4 s | | |
| 8 | 17.1 s | 5.86 | 0.73 |
| 1 | 119.4 s | | |
| 4 | 32.2 s | 3.71 | 0.93 |

At 8 jobs the scan falls short of 0.8 N. The eight calibration runs fill one round, but the 12
lock runs need two rounds, the second half empty. The bias point is also found by a DC run
ahead of them. A scan of more points per corner, or of three corners, fills the rounds
better. The two runs with one job differ by 19 s, so the machine's load moves these figures.

## Not done

- The scan is at schematic level. The macro's extracted netlist does not exist yet.
- The corners' edges other than tt's are not bisected.
- The settling time of the lock decision was not changed. The finding above stands as
  measured.
