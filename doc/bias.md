# Tail bias and the macro top

`bias` sets the gate of Minj, the divider's only tail device, from the bandgap's reference
current IREF. Its sizes are designs/bias.yaml, which `darlock schematic designs/bias.yaml -o
build` draws as an xschem schematic and netlists. `darlock top` places it with `ilfd2_core`,
the kit's `inductor3` (the YAML's geometry, modelled by build/spice/inductor3.spice) and `bgr`
in the macro top `ilfd2`. Neither cell has a layout yet, so signoff holds the rows below on the
schematic of `ilfd2`. Unless another run is named, the figures come from `signoff run
signoff/ilfd2.toml` of 2026-12-23 on this design (build/signoff/ilfd2/spec/values.csv).

## Circuit

| block | devices | sizes | role |
|---|---|---|---|
| reference device | XMref0, drain IREF, gate VB | one finger of Minj, 5.5/0.13 um | carries IREF, 248 uA at tt; Minj's 8 fingers copy it |
| tail filter | rhigh XRf, cap_cmim XCf | 0.5/20 um, 20 x 20 um | TAILF, the tail node without its 2fo ripple |
| amplifier | PMOS pair XMp1 (IREF) and XMp2 (TAILF), diode loads XMn1 and XMn2, mirrors XMn3 and XMp3/XMp4 to VB | pair 4/1 um, NMOS 2/2 um, PMOS 2/2 um | holds the reference drain at TAILF by driving VB |
| amplifier bias | rhigh XRb into the diode XMpb, tail XMpt | 0.5/100 um, 4/2 um | about 2 uA, no start-up needed |
| compensation | cap_cmim XCc on VB | 60 x 60 um | dominant pole, ahead of the core's rhigh (R11) |
| hold | inverters XMh1 to XMh3 on VDDA, rhigh XRd and cap_cmim XCd, switches XMswp and XMswn | 0.5/100 um, 20 x 20 um, switches 2/0.13 um | join VB to IREF while VCC is low |

| port | direction | description |
|---|---|---|
| VDDA | supply | 1.2 V, shared with bgr |
| VCC | input | the divider's supply, sensed on two gates only |
| IREF | input | the bandgap's reference current |
| TAIL | input | the divider's tail node |
| VB | output | Minj's gate bias, through the core's rhigh |
| VSS | ground | |

The reference device is a single finger of Minj, in the same length and width. Its drain is
held at the filtered tail node, so the mirror copies at Minj's own Vds at every corner, and the
branch needs no NMOS cascode (R10). The mirror ratio is Minj's 8 fingers over 1, which `darlock
top` checks from the two designs and writes to build/spice/ilfd2_bench.inc for the benches. The
tail is therefore programmed to 8 x IREF, 1.98 mA at tt. IREF was raised from 71 to 248 uA for
this: `darlock size bgr ... --iref 250u` sets the bandgap's copy MPR to 56 fingers (*Bandgap
sizing*). The bandgap and bias draw 0.354 mA from VDDA at tt, within the plan's 0.5 mA.

The amplifier has a PMOS input pair, because the tail node runs from 0.15 V (slow_cold before
the oscillation builds up) to 0.70 V (fast_hot at full swing) (R14). Its output VB carries the
compensation capacitor, so the core's rhigh and its coupling capacitors lie behind the dominant
pole (R11). VCC reaches only the gates of the first inverter, so the current into VCC is the
tail current.

While VCC is low, the hold joins VB to IREF through a transmission gate, and the reference
device becomes a diode: VB is parked at the gate voltage that carries IREF at that corner, and
Minj takes about its programmed current when VCC arrives. Without it the amplifier sees the
tail node at 0 V and drives VB to VDDA (R15), and a fixed clamp does not track the corners
(R23). The amplifier is not switched off while VB is parked, because its 2 uA output is lost in
the diode's 248 uA. The RC of XRd and XCd holds the gate joined for some 0.3 us after VCC
crosses the first inverter's threshold, so that TAILF has settled when the loop takes over.

## Tail current

The programmed value is the mirror ratio times IREF as the bandgap delivers it at the same
corner. IREF is a copy of the bandgap's branch A, whose current is not one resistor's, so it is
not read from a resistor voltage as the plan describes. Its ratio to VREF/R3 is set by MPA's
fingers against MPB, which differ in length, and moves with the corner. The bias bench (benches/bias.sp) therefore places a second `bgr` beside the macro,
sweeps its IREF drain from 0.1 to 0.8 V and reads its current at the macro's tail node voltage.
The sweeps start from the operating point, because a second operating point at the tail node's
voltage failed to converge in 2 of 40 samples, and the bench sets gmin to 1e-13, because the
operating point itself failed in one sample with the default. benches/bias_figures.py
compares VCC's current with 8 times that and refuses an operating point with either bandgap in
the state of R9 or with the reference drain more than 50 mV from the tail node.

| corner | tail current, mA | IREF, uA | tail error |
|---|---|---|---|
| tt | 1.9811 | 247.58 | +0.02% |
| slow_cold | 1.7254 | 217.12 | -0.67% |
| fast_hot | 2.0993 | 261.64 | +0.30% |

These are the bias bench's corner runs (`signoff sim signoff/ilfd2.toml bias --corner C
--schematic --samples 0`). The tail current moves with IREF by -13% and +6% from tt. The
specification's tail row is held by the divide bench, which is not built yet.

Over 40 mismatch samples at tt (the own row `tail_current_mismatch`, seeds 1 to 40) the signed
error has a mean of +1.32% and a sigma of 3.98%, and 9 samples lie over 5%, the worst 9.88%
(sample 34). In the mismatch runs the second bandgap draws its own samples, so its IREF differs
from the macro's. Its IREF spreads by 0.26% of the mean over the samples, so this adds little to
the sigma.

The mirror's mismatch was run alone by doc/runs/tail_mirror_mc.py (200 samples a case, tt,
both drains at 0.38 V):

| reference device | mismatch of | sigma of the tail | worst of 200 |
|---|---|---|---|
| 1 finger, 250 uA | both | 4.34% | 11.46% |
| 1 finger, 250 uA | reference only | 3.78% | 10.51% |
| 1 finger, 250 uA | Minj only | 1.94% | 5.90% |
| 2 fingers, 500 uA | both | 3.48% | 10.85% |
| 4 fingers, 1 mA | both | 2.72% | 9.48% |
| 8 fingers, 2 mA | both | 2.19% | 5.53% |

At 0.13 um the kit draws each instance's threshold and length errors once, and Minj is one
instance of 8 fingers, so its 1.94% stays whatever the reference device is. Three sigma of the
tail error stays above 5% even with a reference as large as Minj, which doubles the macro's
current. R13's aim is out of reach here, and the reference device was sized by the bias budget
of 0.5 mA on VDDA: one finger. `tail_current_mismatch` stands in signoff/pending with its
figure. An extracted Minj is one device a finger, which will lower its share.

## Bias loop

The loop bench (benches/loop.py with the fixture benches/loop_bias.sp) cuts the bias cell's
port VB: the amplifier's output devices, XCc and the hold switches on the driving side, the
reference device's gate and everything outside the cell (the core's rhigh, Minj's gate, the
coupling capacitors and the 50 ohm injection ports) on the load side. The loop through the core,
in which a higher tail current lowers the tail node, crosses the same port, so T holds both.

| corner | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt | 87.8 deg at 3.6 MHz | 81.6 deg at 7.0 MHz | 75.8 deg at 9.9 MHz |
| slow_cold | 91.1 deg at 2.2 MHz | 82.9 deg at 6.2 MHz | 75.2 deg at 9.5 MHz |
| fast_hot | 83.3 deg at 5.4 MHz | 78.4 deg at 8.3 MHz | 73.2 deg at 11.0 MHz |

The least is 73.2 degrees against the own row's 45. rhigh follows the corners' res, so
slow_cold holds it at wcs and fast_hot at bcs. doc/runs/bias_study.py ran tt with res bcs and
with res wcs at 1.2 V: 81.9 and 81.6 degrees. The loop gain at 10 Hz is 241 to 783 in the signoff run's tables.

## Input range

doc/runs/bias_study.py also ran the bias cell alone, with 250 uA into IREF and TAIL swept from
0.15 to 0.70 V. The reference drain stayed within 1.3 mV of TAIL at tt, 5.6 mV at slow_cold
(1.08 V) and 7.1 mV at fast_hot (1.32 V), with VB between 0.56 and 0.78 V.

## VCC after VDDA

The bench vcc_late ramps VDDA from 0 V in 10 us and steps VCC from 0 V at 60 us, once the
bandgap has settled, in 100 ns. It runs with a 1 ns step limit, which does not resolve the
12 GHz tank, so the oscillation does not build up and VCC's current is the bias's own. The
locked rise of 10 to 20% (R4) would come on top.

| corner | VB before the step | peak into VCC | settled |
|---|---|---|---|
| tt | 0.660 V | 1.98 mA | 1.98 mA |
| slow_cold | 0.720 V | 1.73 mA | 1.73 mA |
| fast_hot | 0.576 V | 2.24 mA | 2.10 mA |

VB is read from the bench's own table, 0.1 us before the step and at the end. The own row `bias_vcc_late` holds the peak within the core
current's 3 mA. With VCC stepped 10 us after the ramp (doc/runs/bias_study.py) the peaks are
1.98 mA at tt, 0.62 mA at slow_cold and 2.10 mA at fast_hot. At slow_cold the bandgap has not
yet started by 40 us, so the tail only follows it up.

A slow ramp of VCC was not run. The hold releases when VCC crosses the first inverter's
threshold, near half of VDDA, before the pair conducts, so in a ramp much slower than the
release delay the amplifier can again drive VB up until the tail node rises.

## Start-up of the bandgap

The first runs of these benches showed that the bandgap reached VREF only 36 us after its ramp
started at tt and 43 to 47 us at slow_cold (startup bench, nominal and samples 1, 10 and 15), so
the rows that read VREF at 50 us passed by a few microseconds, and with IREF at 248 uA sample 15
of slow_cold read 0.938%. The start device Msb lifts the amplifiers' bias only while no current
flows in the HBTs. At 1/2 um in place of 0.15/5 um that sample settles within 1% 14 us after the
ramp's start (trial runs of its deck with only Msb changed, not kept), and `darlock size bgr`
was run again with it (*Bandgap sizing*). In the signoff run VREF now settles within 1% 13.5 us
after the ramp's start at tt, 13.7 us at slow_cold and 19.8 us at fast_hot, and 14.2 us in the
slowest of the 40 samples at slow_cold (sample 15), whose error at 50 us is now under 0.0001%.

## Copy error of the tail reference

IREF is MPR's copy of a finger of branch A through the cascode McR. With 56 fingers, `darlock
size bgr` gives it -2.07% at -40 C, -1.70% at 27 C and -1.47% at 125 C, the worst over IREF's
drain from 0.15 to 0.75 V (*Bandgap sizing*). The tail row is judged against IREF itself, so
this moves the programmed value and not the error.

## CI cost

The three benches add to every CI run 40 + 3 operating points of the macro with a second
bandgap (bias), 9 AC runs of the macro (bias_loop) and 3 transients of 80 us at a 1 ns limit
(vcc_late). In this signoff run on 8 cores the spec group took 207 s. From the run folders'
times, a vcc_late run took 130 to 132 s, a bias_loop run 1.7 to 2.6 s and a bias run 5 to 9 s,
6.6 min of single-thread time in all (8 runs side by side; vcc_late alone on an idle machine
took 65 s in `signoff sim`), so the bias rows add
some 4 to 7 min of single-thread time, 2 to 3.5 min on the two cores of CI.

## What was not done

- No layout of `bias` or `ilfd2`, so nothing after extraction.
- The divide, lock and edges benches on `ilfd2`.
- A VCC ramp slower than a step, and VCC falling while VDDA stays.
- The amplifier's offset over mismatch on its own; it is part of the 40 samples.
