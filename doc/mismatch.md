# Measured mismatch

The bandgap is sized from mismatch that darlock measures on the kit's own models. This note
gives the MOS Pelgrom coefficients, the HBT array's share of VREF's spread against the unit size
M and the branch ratio k, and the pair chosen. Every figure names the command that made it. All
were run in this tree on 2026-12-22 on an 8-core machine, one thread for each ngspice run.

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
study runs the 1 + 8 units of the bandgap core alone: each unit is M diode-connected Nx = 1
instances, repeated, and one swept current drives the eight units at I and the single unit at
k I. VREF is then solved in Python for an ideal amplifier, mirror and resistors. R1 sets the
nominal current at 27 C, R2 gives equal VREF at -40 and 125 C and R3 gives 0.3 V, all from a
run without mismatch. Each instance of the single unit carries 0.8 uA, so the eight units'
instances carry 0.8 / (8 k) uA.

`darlock array --m 1,4,16,32,48,64,85 --k 1,2,4 --runs 100 --seed 7 -o designs/bgr.yaml`
(2 min 44 s) gave the HBT share of VREF's sigma/mean below, over 100 samples each:

| M | k = 1 | k = 2 | k = 4 |
|---|---|---|---|
| 1 | 2.230% | 1.732% | 1.434% |
| 4 | 1.054% | 0.819% | 0.678% |
| 16 | 0.557% | 0.432% | 0.357% |
| 32 | 0.407% | 0.316% | 0.262% |
| 48 | 0.331% | 0.257% | 0.213% |
| 64 | 0.273% | 0.213% | 0.177% |
| 85 | 0.254% | 0.198% | 0.164% |

The share times sqrt(M) stays within 2.11 to 2.35% (k = 1), 1.64 to 1.83% (k = 2) and 1.36 to
1.52% (k = 4), so the share falls as 1/sqrt(M) as expected. Between k = 1 and 4 it falls by
0.64, where ln 8 / ln 32 gives 0.60. M = 1, k = 1 gives 2.23%, where review R7 found 1.94% over
20 seeds.

The smallest M, then k, within the 0.30% budget is **M = 32, k = 4** at 0.262%, and
designs/bgr.yaml now holds it with the study's command line. That is 288 instances in the
array. The eight units' instances then carry 25 nA at 27 C, below the plan's 0.1 uA. The
sizing of the bandgap must check this at -40 C, or take M = 48, k = 2 (0.257%, 50 nA).

## darlock mc

`darlock mc designs/bgr.yaml --runs 40 --seed 7` gave a VREF mean of 0.30003 V and a
sigma/mean of 0.255%, all of it the HBT share, in 3.35 s wall time. Each run has its own folder
under build/mc, one thread and the seed 7 plus its index, and the runs share the cores through
a process pool. The command writes build/mc/mc.csv and a histogram, build/mc/mc.png.

The bandgap's schematic does not exist yet, so the command runs the array with an ideal
amplifier, mirror and resistors, and says so. The amplifier, mirror and resistor shares are
not measured until then. The shares are found by switching on the mismatch of one group at a
time, and the total is their root sum of squares.
