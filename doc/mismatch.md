# Measured mismatch

The bandgap is sized from mismatch that darlock measures on the kit's own models. This note
gives the MOS Pelgrom coefficients and the HBT array's share of VREF's spread against the unit
size M, the single unit's size S and the branch ratio k within an instance budget. Every figure names the command that
made it. The MOS pairs were run in this tree on 2026-12-22 and the HBT array study and
`darlock mc` on 2026-12-23, on an 8-core machine with one thread for each ngspice run.

## MOS pairs

`darlock pelgrom -o data/pelgrom.yaml --pairs 200 --seed 7` simulates 200 pairs of each size of
sg13_lv_nmos and sg13_lv_pmos on the kit's `mos_tt_mismatch` models at 27 C. Each device sits
on a common gate swept from 0 to 1.2 V with its own drain source at 50 mV (signs reversed for the
PMOS). Threshold is taken by maximum-gm extrapolation and the current factor by the peak gm. The
fit is made on the pair differences, with each size weighted by its own variance:

- threshold: sigma^2 = A_VT^2 / (W L) + floor(L)^2,
- current factor: sigma^2 = A_beta^2 / (W L) + (w_term / W)^2 + (l_term / L)^2.

The extra terms are there because the kit draws each instance's W and L with an absolute sigma
(4 and 2 nm), once an instance, however many fingers it has. The current factor then gains
terms in 1/W and 1/L, and the threshold gains a floor at each gate length from its
short-channel slope.

| device | A_VT mV um | floor at 0.13 um mV | A_beta % um | w_term % um | l_term % um |
|---|---|---|---|---|---|
| sg13_lv_nmos | 5.47 | 5.17 | 0.64 | 0.60 | 0.22 |
| sg13_lv_pmos | 3.10 | 1.08 | 0.32 | 0.53 | 0.31 |

data/pelgrom.yaml holds these with every size's measured sigma. It is generated and says so.

Second calculations:

- Each device again at W 2 um, L 0.13 um, with 400 new pairs and other seeds. NMOS gave
  11.89 mV against 11.92 mV from the fit, and PMOS 6.43 mV against 6.18 mV (+4.1%). The
  command fails if the two differ by more than 25%.
- The kit's own threshold parameter, sigma of 3.9 mV um (NMOS) and 2.2 mV um (PMOS) for
  one device, is 5.52 and 3.11 mV um for a pair. The fitted A_VT is within 1% of both.
  tests/test_mismatch.py holds this, and a run at 10/2 um against the kit parameter.

At 0.13 um the 1/L term sets a floor on current mismatch that no width removes. An NMOS pair
of 10 um by 0.13 um shows 1.84% and a PMOS pair 3.43%. A mirror at that length can only
average it down with repeated instances, each drawn on its own. This matters to the tail
mirror's reference device (R13, R16), which failed the tail row over mismatch and was
replaced by the regulation on a sense resistor (R32, doc/bias.md).

## HBT array

The kit gives every npn13G2 instance an area factor agauss(1, 0.1), whatever its Nx. The
study runs the HBTs of the bandgap core alone: a single unit of S and a group of eight units of
M diode-connected Nx = 1 instances each. One swept current drives the eight units together at I
and the single unit at k I, so the current densities differ by 8 k M / S. VREF is then solved in
Python for an ideal amplifier, mirror and resistors. R1 sets the nominal current at 27 C, R2
gives equal VREF at -40 and 125 C and R3 gives 0.3 V, all from a run without mismatch.

The single unit was first as large as an eight-unit unit, S = M. But the single unit weighs
more in VREF than any one of the eight: an error of its Vbe moves na, which the first amplifier
copies onto nb, so it moves branch B's current through 1/R1 + 1/R2b, where the eight units' Vbe
moves it through 1/R1 alone. The study therefore also runs S = 2 M and S = 3 M (`--single`).
At the same k the single unit's instances then carry half or a third of the current, and the
group's current stays the same.

Every npn13G2 instance also runs in each divider testbench of the macro, so the array must stay
within 150 placed instances. With S = M it is drawn as 3 x 3 blocks of a x b instances, where
a b = M and a is the largest divisor of M not above sqrt(M), the single unit in the centre block.
With S = 2 M or 3 M the (S/M + 8) M active instances form one rectangle of r rows and c columns,
r the largest divisor of the count not above its square root, and the single unit's instances
sit in orbits of four and two about both centre axes, so that its centroid is the array's
centre (`mc.symmetric_split`; a count that can't be placed so is refused). A full ring of
2 (r + c) + 4 dummies surrounds the active instances in both cases, and one start-up sense
device is added.

Each single-unit instance carries 0.8 uA at 27 C, or more where the group instances would
otherwise fall below 10 nA at -40 C. The current is first scaled from 10.5 nA at -40 C by the
temperature ratio, then raised until the solve without mismatch gives the group instances
10.5 nA at -40 C. The kit's emission coefficient puts dVbe a few per cent above VT ln 8k, so
the low-current check compares dVbe at the solved currents at 125 C with dVbe at ten times both
currents. The two must agree within 0.1%.

A share read from 100 samples is itself uncertain by some 7%, and the old study took M = 9,
k = 32 at 0.294% against the 0.30% limit, which the 200-sample run of issue 32 read at 0.306%.
The study therefore judges a point by the upper one-sided 95% bound of its share, share x
(1 + 1.645 / sqrt(2 (n - 1))), 1.117 times the share at n = 100 (`mc.bound`).

`darlock array --jobs 3 -o data/array.yaml --work /tmp/s32/arraywork3`, with the defaults
`--m 4,6,8,9,10,12,16 --single 1,2,3 --k 4,8,16,32,64 --ratio 8 --budget 150 --runs 100
--seed 7`, ran on 2026-12-23 and wrote data/array.yaml. Its table follows: each share over 100
samples with its bound in brackets.

Single unit of S = 1 M (the plan of R19), share and its bound:

| M | S | total | k = 4 | k = 8 | k = 16 | k = 32 | k = 64 |
|---|---|---|---|---|---|---|---|
| 4 | 4 | 65 | 0.678% (0.757%) | 0.581% (0.649%) | 0.497% (0.555%) | 0.434% (0.485%) | 0.386% (0.431%) |
| 6 | 6 | 89 | 0.556% (0.621%) | 0.476% (0.532%) | 0.407% (0.454%) | 0.355% (0.396%) | 0.315% (0.352%) |
| 8 | 8 | 113 | 0.505% (0.564%) | 0.433% (0.483%) | 0.370% (0.413%) | 0.323% (0.361%) | 0.287% (0.321%) |
| 9 | 9 | 122 | 0.459% (0.513%) | 0.393% (0.439%) | 0.337% (0.376%) | 0.294% (0.328%) | 0.262% (0.292%) |
| 10 | 10 | 137 | 0.440% (0.492%) | 0.377% (0.421%) | 0.323% (0.360%) | 0.282% (0.315%) | 0.251% (0.280%) |
| 12 | 12 | 155 | 0.420% (0.469%) | 0.360% (0.402%) | 0.307% (0.343%) | 0.268% (0.300%) | 0.239% (0.267%) |
| 16 | 16 | 197 | 0.357% (0.399%) | 0.306% (0.342%) | 0.262% (0.292%) | 0.228% (0.255%) | 0.203% (0.227%) |

Single unit of S = 2 M, share and its bound:

| M | S | total | k = 4 | k = 8 | k = 16 | k = 32 | k = 64 |
|---|---|---|---|---|---|---|---|
| 4 | 8 | 71 | 0.661% (0.739%) | 0.545% (0.609%) | 0.465% (0.520%) | 0.396% (0.443%) | 0.345% (0.385%) |
| 6 | 12 | 97 | 0.529% (0.591%) | 0.437% (0.488%) | 0.373% (0.417%) | 0.318% (0.355%) | 0.277% (0.309%) |
| 8 | 16 | 121 | 0.434% (0.485%) | 0.358% (0.400%) | 0.306% (0.342%) | 0.261% (0.292%) | 0.228% (0.254%) |
| 9 | 18 | 133 | 0.383% (0.428%) | 0.317% (0.354%) | 0.271% (0.303%) | 0.232% (0.259%) | 0.202% (0.226%) |
| 10 | 20 | 145 | 0.372% (0.416%) | 0.307% (0.343%) | 0.263% (0.293%) | 0.224% (0.250%) | 0.195% (0.218%) |
| 12 | 24 | 169 | 0.353% (0.394%) | 0.291% (0.326%) | 0.249% (0.279%) | 0.213% (0.238%) | 0.186% (0.208%) |
| 16 | 32 | 217 | 0.321% (0.358%) | 0.265% (0.296%) | 0.227% (0.254%) | 0.194% (0.217%) | 0.170% (0.189%) |

Single unit of S = 3 M, share and its bound:

| M | S | total | k = 4 | k = 8 | k = 16 | k = 32 | k = 64 |
|---|---|---|---|---|---|---|---|
| 4 | 12 | 79 | 0.626% (0.699%) | 0.499% (0.557%) | 0.418% (0.467%) | 0.356% (0.398%) | 0.306% (0.341%) |
| 6 | 18 | 105 | 0.475% (0.531%) | 0.379% (0.423%) | 0.318% (0.355%) | 0.271% (0.302%) | 0.232% (0.260%) |
| 8 | 24 | 131 | 0.412% (0.460%) | 0.329% (0.367%) | 0.276% (0.309%) | 0.236% (0.263%) | 0.203% (0.227%) |
| 9 | 27 | 144 | 0.379% (0.424%) | 0.303% (0.338%) | 0.255% (0.285%) | 0.217% (0.243%) | 0.187% (0.209%) |
| 10 | 30 | 157 | 0.387% (0.433%) | 0.309% (0.345%) | 0.260% (0.290%) | 0.222% (0.248%) | 0.191% (0.213%) |
| 12 | 36 | 183 | 0.352% (0.393%) | 0.281% (0.313%) | 0.236% (0.263%) | 0.201% (0.224%) | 0.173% (0.193%) |
| 16 | 48 | 235 | 0.319% (0.356%) | 0.255% (0.284%) | 0.214% (0.239%) | 0.182% (0.204%) | 0.157% (0.175%) |

| k | S | single-unit instance at 27 C, uA | at -40 C, uA | at 125 C, uA | group instance at -40 C, nA | at 125 C, nA | dVbe check |
|---|---|---|---|---|---|---|---|
| 4 | M | 0.80 | 0.614 | 1.079 | 19.20 | 33.73 | 0.176% |
| 4 | 2 M | 0.80 | 0.614 | 1.079 | 38.40 | 67.45 | 0.252% |
| 4 | 3 M | 0.80 | 0.614 | 1.079 | 57.61 | 101.16 | 0.300% |
| 8 | M | 0.88 | 0.676 | 1.188 | 10.56 | 18.56 | 0.124% |
| 8 | 2 M | 0.80 | 0.614 | 1.079 | 19.20 | 33.73 | 0.176% |
| 8 | 3 M | 0.80 | 0.614 | 1.079 | 28.80 | 50.59 | 0.220% |
| 16 | M | 1.75 | 1.344 | 2.362 | 10.50 | 18.45 | 0.296% |
| 16 | 2 M | 0.88 | 0.676 | 1.188 | 10.56 | 18.56 | 0.124% |
| 16 | 3 M | 0.80 | 0.614 | 1.080 | 14.40 | 25.30 | 0.143% |
| 32 | M | 3.50 | 2.688 | 4.723 | 10.50 | 18.45 | 0.595% |
| 32 | 2 M | 1.75 | 1.344 | 2.362 | 10.50 | 18.45 | 0.296% |
| 32 | 3 M | 1.17 | 0.899 | 1.579 | 10.53 | 18.51 | 0.185% |
| 64 | M | 7.00 | 5.376 | 9.446 | 10.50 | 18.45 | 1.123% |
| 64 | 2 M | 3.50 | 2.688 | 4.723 | 10.50 | 18.45 | 0.595% |
| 64 | 3 M | 2.34 | 1.797 | 3.158 | 10.53 | 18.50 | 0.402% |

The currents and the dVbe check come from the nominal solve, so they depend on k and S/M alone.
The check figure falls with the single-unit instance's current, which a larger S lowers.

No point within the bound, the budget and the 10 nA floor passes the dVbe check. The command
then takes the point with the least check figure among those that miss only the check, says
UNMET and records `dvbe_check_met: false` in the file. That is S = 20, M = 10, k = 16: 145
instances (100 active in 10 rows of 10, 44 dummies and the sense device), an HBT share of 0.263%
with a bound of 0.293%, single-unit instances at 0.88 uA and a check figure of 0.124%, against
0.595% for the old M = 9, k = 32. S = 16, M = 8, k = 32 would place 121 instances within its
bound (0.292%) but misses the check by 0.296%; the rule puts the smaller systematic error of
dVbe first, and R19 pays 24 instances more in every divider run (about 14 s a 35 ns lock run
at 0.6 s an instance). signoff/pending lists the miss of the check.

## darlock mc

`darlock mc designs/bgr.yaml --runs 200 --seed 555 --jobs 7 -o /tmp/s32/mc200b` runs the
bandgap's schematic at tt with the kit's mismatch models, once with every group's mismatch and
once with each group's alone, switching the others off with the models' mm_ok. On the design
of issue 32 it gave, on 2026-12-23, the figures below. The same command on the design of issue
24 (IREF of 56 fingers, output /tmp/s34/mc200, with 1 fF on every node) gave the same figures to
the digits shown; before the 1 fF was added one of its operating points (seed 567) did not
converge:

| set | sigma/mean of VREF | budget |
|---|---|---|
| all groups (mean 0.30007 V, 0.29756 to 0.30340 V) | 0.350% | 0.40% |
| HBT array | 0.249% | 0.30% |
| amplifiers | 0.160% | 0.20% |
| mirror | 0.123% | 0.15% |
| resistors | 0.050% | 0.10% |
| bias, start-up and capacitors | 0.027% | |

The shares' root sum is 0.325%. Over 200 samples a sigma's 90% interval is 0.92 to 1.09
times the figure, here 0.324 to 0.382%, within the budget. The seed 555 is the one of the
0.458% that issue 32 gave for the design before its repair; signoff's own 40 samples use seeds
1 to 40. Each run has its own folder under the output folder, one thread and the seed 555 plus
its index. The command writes mc.csv and a histogram, mc.png. doc/bgr_sizing.md gives the
bandgap.

## Simulation cost of the array

Every divider testbench of the macro simulates the whole macro, so the bandgap's npn13G2
instances run beside the divider core in each lock transient. benchmarks/array_cost.py times
one lock transient of the core three ways, each once and one after the other, on one thread:

- the core alone, with the deck exactly as darlock lockscan and darlock size ilfd write it,
- the core with the whole bgr cell beside it, on its own 1.2 V VDDA, with VREF open and IREF
  into a 0.4 V source,
- the core with only the cell's npn13G2 instances beside it. The two active units are
  diode-connected and fed from current sources, every dummy terminal is on ground, and the
  sense device's collector is tied to the single unit's node because its PMOS mirror is left
  out.

The script feeds the single unit with the design's single-instance current times its S = 20
instances (17.6 uA) and the eight units with a sixteenth of it (1.1 uA), the nominal currents.

The transient is the tt lock run of designs/ilfd2.yaml at 24 GHz and 200 mVpp, with code 9 and
the 0.6767 V gate bias of the design's tt calibration, over 35 ns at the 1 ps step, beside the
bgr cell of designs/bgr.yaml (145 npn13G2: 100 active, 44 dummies and the sense device). The
run

    .venv/bin/python benchmarks/array_cost.py designs/bgr.yaml /tmp/s33/array_cost

from the project root, on 2026-12-23 on 8 cores with a load average of 0.87 before it and 1.04
after it, gave:

| case | npn13G2 instances | wall time, s | against the core alone |
|---|---|---|---|
| core alone | 0 | 5.9 | 1.00 |
| core and bgr cell | 145 | 103.6 | 17.61 |
| core and array | 145 | 47.2 | 8.02 |

The divider locked in all three runs with the same -74.5 dBc sideband, so the added circuit
changes the run time and not the result.

Charged to its 145 npn13G2 instances, the whole cell costs 0.67 s of run time per instance and
the array alone 0.29 s. The rest of the cell (105 rppd segments, 26 MOS instances and 7 MIM
capacitors) adds another 56 s. The design review's figures (7.5 s alone, 116 s with 144
diode-connected npn13G2 and 200 s with 288) work out at 0.67 to 0.75 s an instance, close to
the whole cell's figure. Their deck was not kept. Each case was run once, and two earlier runs
of the script while other simulations shared the machine moved each time by up to 15%.
*Bandgap sizing*, section History, compares the run on the design before issue 32.
