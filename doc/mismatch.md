# Measured mismatch

The bandgap is sized from mismatch that darlock measures on the kit's own models. This note
gives the MOS Pelgrom coefficients and the HBT array's share of VREF's spread against the unit
size M and the branch ratio k within an instance budget. Every figure names the command that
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
mirror's reference device (R13, R16), whose pending row now says so.

## HBT array

The kit gives every npn13G2 instance an area factor agauss(1, 0.1), whatever its Nx. The
study runs the HBTs of the bandgap core alone: a single unit and a group of eight units, each
of M diode-connected Nx = 1 instances. One swept current drives the eight units together at I
and the single unit at k I, so the current densities differ by 8k. VREF is then solved in
Python for an ideal amplifier, mirror and resistors. R1 sets the nominal current at 27 C, R2
gives equal VREF at -40 and 125 C and R3 gives 0.3 V, all from a run without mismatch.

Every npn13G2 instance also runs in each divider testbench of the macro, so the array must stay
within 150 placed instances. It is to be drawn as 3 x 3 blocks of a x b instances, where a b = M
and a is the largest divisor of M not above sqrt(M). The single unit takes the centre block. A
full ring of dummies surrounds the 3a rows and 3b columns, and one start-up sense device is
added:

| M | block a x b | rows x columns | active | dummies | total |
|---|---|---|---|---|---|
| 4 | 2 x 2 | 6 x 6 | 36 | 28 | 65 |
| 6 | 2 x 3 | 6 x 9 | 54 | 34 | 89 |
| 8 | 2 x 4 | 6 x 12 | 72 | 40 | 113 |
| 9 | 3 x 3 | 9 x 9 | 81 | 40 | 122 |
| 10 | 2 x 5 | 6 x 15 | 90 | 46 | 137 |
| 12 | 3 x 4 | 9 x 12 | 108 | 46 | 155 |
| 16 | 4 x 4 | 12 x 12 | 144 | 52 | 197 |

Each single-unit instance carries 0.8 uA at 27 C, or more where the group instances would
otherwise fall below 10 nA at -40 C. The current is first scaled from 10.5 nA at -40 C by the
temperature ratio, then raised until the solve without mismatch gives the group instances
10.5 nA at -40 C. The kit's emission coefficient puts dVbe a few per cent above VT ln 8k, so
the low-current check compares dVbe at the solved currents at 125 C with dVbe at ten times both
currents. The two must agree within 0.1%.

`darlock array --jobs 6` with its defaults (`--m 4,6,8,9,10,12,16 --k 4,8,16,32,64 --ratio 8
--budget 150 --runs 100 --seed 7 -o data/array.yaml`) ran on 2026-12-23 in 1 min 34 s wall time
and wrote data/array.yaml. An earlier run of the same study with `--jobs 4` took 2 min 9 s and
gave the same figures. The currents and the dVbe check come from the nominal solve, so they
depend on k alone:

| k | single-unit instance at 27 C, uA | at -40 C, uA | at 125 C, uA | group instance at -40 C, nA | at 125 C, nA | dVbe check |
|---|---|---|---|---|---|---|
| 4 | 0.80 | 0.614 | 1.079 | 19.20 | 33.73 | 0.176% |
| 8 | 0.88 | 0.676 | 1.188 | 10.56 | 18.56 | 0.124% |
| 16 | 1.75 | 1.344 | 2.362 | 10.50 | 18.45 | 0.296% |
| 32 | 3.50 | 2.688 | 4.723 | 10.50 | 18.45 | 0.595% |
| 64 | 7.00 | 5.376 | 9.446 | 10.50 | 18.45 | 1.123% |

The same run gave the HBT share of VREF's sigma/mean below, over 100 samples each:

| M | total | k = 4 | k = 8 | k = 16 | k = 32 | k = 64 |
|---|---|---|---|---|---|---|
| 4 | 65 | 0.678% | 0.581% | 0.497% | 0.434% | 0.386% |
| 6 | 89 | 0.556% | 0.476% | 0.407% | 0.355% | 0.315% |
| 8 | 113 | 0.505% | 0.433% | 0.370% | 0.323% | 0.287% |
| 9 | 122 | 0.459% | 0.393% | 0.337% | 0.294% | 0.262% |
| 10 | 137 | 0.440% | 0.377% | 0.323% | 0.282% | 0.251% |
| 12 | 155 | 0.420% | 0.360% | 0.307% | 0.268% | 0.239% |
| 16 | 197 | 0.357% | 0.306% | 0.262% | 0.228% | 0.203% |

The share times sqrt(M) stays within 1.36 to 1.45% at k = 4 and 0.77 to 0.83% at k = 64. The
ratio of the two, 0.57, is close to ln 32 / ln 512 = 0.56, so raising k works as expected.

No point within the share, the budget and the 10 nA floor passes the dVbe check. The check
figure grows with the single-unit current, whose instances reach 12 uA (k = 8) to 94 uA
(k = 64) at ten times the solved current at 125 C. Even k = 8, close to both current floors,
misses the limit at 0.124%, and it misses the share. A DC sweep of one Nx = 1 instance at tt and
125 C (a scratch deck, not kept) gave the same kind of figure, 0.58% for 3.5 uA against
13.7 nA at 27 C, and 0.04% at 1.3 uA, so the miss comes from the top of the range, where the
instance's series resistance and high-current effects raise its Vbe.

The command then takes the point with the least check figure among those that miss only the
check, says UNMET and records `dvbe_check_met: false` in the file. That is M = 9, k = 32
(122 instances, 0.294%, 0.595%). M = 8, k = 64 would place fewer instances (113, 0.287%) but
misses the check by 1.12%. Note that 100 samples estimate a sigma to about 7%, so both lie
within the sampling error of the 0.30% limit. signoff/pending lists the miss.

## darlock mc

`darlock mc designs/bgr.yaml --runs 40 --seed 7 --jobs 5` runs the bandgap's schematic at tt
with the kit's mismatch models, once with every group's mismatch and once with each group's
alone, switching the others off with the models' mm_ok. It gave, in 43 s on 2026-12-23:

| set | sigma/mean of VREF | budget |
|---|---|---|
| all groups (mean 0.30006 V) | 0.398% | 0.40% |
| HBT array | 0.301% | 0.30% |
| amplifiers | 0.281% | 0.20% |
| mirror | 0.172% | 0.15% |
| resistors | 0.130% | 0.10% |
| bias, start-up and capacitors | 0.015% | |

The shares' root sum is 0.465%, above the 0.398% that the same 40 seeds give with every group
on, which shows how far a 40-sample sigma moves. Each run has its own folder under build/mc,
one thread and the seed 7 plus its index. The command writes build/mc/mc.csv and a histogram,
build/mc/mc.png. doc/bgr_sizing.md gives the bandgap.

## Simulation cost of the array

Every divider testbench of the macro simulates the whole macro, so the bandgap's npn13G2
instances run beside the divider core in each lock transient. benchmarks/array_cost.py times
one lock transient of the core three ways, each once and one after the other, on one thread:

- the core alone, with the deck exactly as darlock lockscan and darlock size ilfd write it,
- the core with the whole bgr cell beside it, on its own 1.2 V VDDA, with VREF open and IREF
  into a 0.4 V source,
- the core with only the cell's npn13G2 instances beside it. The two active units are
  diode-connected and fed from current sources at their nominal 31.5 uA and 0.98 uA, every
  dummy terminal is on ground, and the sense device's collector is tied to the single unit's
  node because its PMOS mirror is left out.

The transient is the tt lock run of designs/ilfd2.yaml at 24 GHz and 200 mVpp, with code 9 and
the 0.6767 V gate bias of the design's tt calibration, over 35 ns at the 1 ps step, beside the
bgr cell of designs/bgr.yaml (81 active npn13G2, 40 dummies and one sense device). We ran it on
2026-12-23 on an otherwise idle 8-core machine (nproc 8), one thread a run, from the project
root:

    PYTHONPATH=. .venv/bin/python benchmarks/array_cost.py designs/bgr.yaml

| case | npn13G2 instances | wall time, s | against the core alone |
|---|---|---|---|
| core alone | 0 | 7.3 | 1.00 |
| core and bgr cell | 122 | 91.3 | 12.58 |
| core and array | 122 | 53.4 | 7.35 |

The divider locked in all three runs with the same -74.5 dBc sideband, so the added circuit
changes the run time and not the result.

Charged to its 122 npn13G2 instances, the whole cell costs 0.69 s of run time per instance
and the array alone 0.38 s. The rest of the cell (224 rppd segments, the mirror and amplifier
devices and two MIM capacitors) adds another 38 s. The design review's figures (7.5 s alone,
116 s with 144 diode-connected npn13G2 and 200 s with 288) work out at 0.67 to 0.75 s an
instance, close to the whole cell's figure. Their deck was not kept. Each case was run once,
and two earlier runs of the script while other simulations shared the machine moved each time
by up to 15%.
