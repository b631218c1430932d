Design review
=============

The table holds the findings of the reviews of the darlock plan, as *Design review of the
darlock plan* records them, each with its failing case, the fix in the plan as it now stands and
what covers it here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Minj at 0.4 mA with 50 mV peak at its gate locks over only +/-0.24 to 0.3 GHz, where
       +/-0.9 GHz is needed.
     - serious
     - Four band-select bits leave a residue of at most 0.5% (R22). After R16 a 0.13 um Minj
       carries the whole 2.0 mA tail on a tank near 1.5 nH. The sizing confirms the
       half-range with transient lock runs before any layout.
     - ``darlock size ilfd``: at the model's k the half-range is 5.65% or more below 2f_free
       and 4.34% or more above it at the three corners and the range's two extremes, and
       23.5, 24 and 24.5 GHz lock at each (doc/ilfd_sizing.md, tests/test_size.py). Lock
       bench: pending row ``ilfd2:spec:lock_range``.
   * - R2
     - Mdummy biased like Minj draws 0.4 to 0.48 mA from VCC, a tail error of 20 to 28%.
     - serious
     - Mdummy keeps Minj's size and gate bias with drain and source on VSS. This is drawn in
       ``ilfd2_core``. The schematic check refuses any other connection of ``XMdummy`` and
       lvs passes on the layout.
     - Connection: tests/test_schematic.py and the lvs item ``ilfd2_core`` of the sign-off
       run. Current: pending rows ``ilfd2:spec:tail_current`` and
       ``ilfd2:spec:core_current`` (no divide bench yet).
   * - R3
     - With Vin taken as the 0.2 V tail voltage the edge relation predicts 280% half-range
       where the simulation gives about 1%.
     - serious
     - Vin is the amplitude at Minj's gate and a2 is fitted on the real tail devices. The
       predicted edge must agree with one transient edge within a factor of 2.
     - ``darlock size ilfd`` fits a2 from a DC sweep of the sized core and writes nothing
       unless the prediction is within a factor of 2 of its edge search at tt. It gave 5.32%
       against 6.73% and 4.76% (doc/ilfd_sizing.md, tests/test_size.py). Edges bench: pending
       row ``darlock:spec:edge_prediction``.
   * - R4
     - 45 mV at 2fo on Minj's gate raises its mean current by 10 to 21%, more than the 5% tail
       row allows if the tail were measured while locked.
     - major
     - The tail row is the quiescent bias, measured over free-running periods at zero
       injection. The locked rise is held by the core current row.
     - Not built. Pending rows ``ilfd2:spec:tail_current`` and ``ilfd2:spec:core_current``
       (the divide bench prints both).
   * - R5
     - The bandgap's mirror copies at 0.29 to 0.49 V Vsd against 0.48 V in the R3 branch, a
       copy error up to 2.4% where the TC box allows 0.66%.
     - major
     - The R3 and reference-current branches copy at the core node's Vsd through a cascode
       driven by a second amplifier, whose PMOS output stage reaches the low gate that 125 C
       needs. ``darlock size bgr`` runs the copy error at -40, 27 and 125 C: the R3 branch
       copies MPB within 0.0003%, and IREF, now 56 fingers for the bias cell, reads 1.47 to
       2.07% low over a drain of 0.15 to 0.75 V (``darlock size bgr`` of designs/bgr.yaml, *Bandgap sizing*, section Figures).
     - Copy-error runs: ``darlock size bgr`` (tests/test_size_bgr.py). The tc bench in the
       signoff run, on the schematic: 25.40 ppm/C at slow_cold (doc/bgr_benches.md). After
       extraction: pending row ``ilfd2:spec:vref_tc``.
   * - R6
     - A design at exactly 0.5% spread fails the fixed-seed 40-sample row about half the
       time, and the PMOS share was not counted.
     - major
     - The spread is budgeted at 0.40% with named shares, which ``darlock mc`` and
       ``darlock size bgr`` report on the bandgap's schematic, and the true figure is shown by
       200 samples (R25). After the repair of issue 32, 200 samples at tt with seed 555 give
       0.350% (90% interval 0.324 to 0.382%), with HBT 0.249%, amplifiers 0.160%, mirror
       0.123% and resistors 0.050%, each within its budget (doc/bgr_sizing.md).
     - Shares: tests/test_size_bgr.py. The vref bench in the signoff run, on the schematic:
       0.286% over signoff's 40 samples at tt (doc/bgr_benches.md). After extraction: pending
       row ``ilfd2:spec:vref_spread``.
   * - R7
     - The kit's HBT mismatch is one area factor per instance whatever its Nx, so 1 + 8
       instances give 1.94% VREF sigma/mean.
     - serious
     - Each array unit is a cluster of M parallel instances with a branch ratio k, chosen by a
       Monte Carlo of the array. With the instance budget of R19, and a single unit of S = M,
       2 M or 3 M instances judged by the upper 95% bound of its share, ``darlock array``
       chose S = 20, M = 10, k = 16 at 0.263% over 100 runs, bound 0.293% (doc/mismatch.md,
       data/array.yaml).
     - Study and choice: tests/test_mismatch.py. Spread of the bandgap's schematic: the vref
       bench in the signoff run (0.286%, doc/bgr_benches.md). After extraction: pending row
       ``ilfd2:spec:vref_spread``.
   * - R8
     - With rhigh resistors the bandgap reaches 53.5 ppm/C at HBT wcs with res bcs.
     - major
     - R1 to R3 are rppd, and both crossings are run with the real amplifier before layout.
       ``darlock size bgr`` gives 33.2 ppm/C at ss and hbt wcs with res and cap bcs, and
       35.8 ppm/C at the reverse, both at 1.2 V (doc/bgr_sizing.md). The box fails 40 ppm/C
       there at 1.08 V on the slow side and at 1.32 V on the fast side.
     - Crossing runs: ``darlock size bgr`` (tests/test_size_bgr.py). The tc bench at the three
       corners in the signoff run, on the schematic (doc/bgr_benches.md). After extraction:
       pending rows ``ilfd2:spec:vref_tc`` and ``darlock:cell:bgr``. The misses: pending row
       ``darlock:case:vref_tc_crossing_supply``.
   * - R9
     - At -40 C both core nodes can rest near 0.5 V with the HBTs off. An amplifier offset
       of 0.3 mV against a 0.06% R2 mismatch makes that point stable, and a start-up that
       releases on branch current leaves VREF near 0.25 V.
     - serious
     - The start-up stays on until current flows in the HBTs, sensed by a small npn13G2
       that shares the single unit's base and emitter, or across R1. The startup ramp also
       runs over 40 mismatch samples at slow_cold and with a forced offset of each sign. The
       bandgap's sense device QS shares the single unit's base and emitter and holds the
       start device off through a PMOS mirror. The signoff bench showed VREF coming up only 11
       to 14 us after the ramp at slow_cold, and ringing, so a second start device on the same
       sense (Msb) lifts the amplifiers' bias until the HBTs conduct. After a 10 us ramp the 40
       samples at slow_cold are all within 1% at 50 us (worst +0.031%), and a forced 1 mV on the
       first amplifier's input of either sign settles within 0.0001% (``darlock size bgr`` of
       designs/bgr.yaml, *Bandgap sizing*, section Figures).
     - Start-up runs: ``darlock size bgr`` (tests/test_size_bgr.py). In the signoff run, on the
       schematic: the startup bench at the three corners (worst 0.00003%, fast_hot) and the own
       row vref_startup_mismatch over 40 samples at slow_cold (worst 0.00002%, sample 7); the
       bench refuses an operating point with the HBTs off
       (tests/test_bgr_figures.py, doc/bgr_benches.md). After extraction: pending rows
       ``ilfd2:spec:vref_startup`` and ``ilfd2:spec:vref_startup_mismatch``.
   * - R10
     - At fast_hot the tail node is near 0.60 V, and the PMOS copy that feeds the tail
       reference branch has its drain at the bandgap's core node, no higher. An NMOS and a
       PMOS cascode between them get no voltage, and the reference device copies at a
       lower Vds than Minj, so the tail current comes out high.
     - serious
     - No mirror is left to copy at the tail node (R32): the tail is regulated on Rs in
       Minj's source, and IREF's drain sits on Rref near 0.067 V, so neither needs the tail
       node's headroom. The case's premise was run here: doc/runs/tail_node.sp (the pair at
       2 mA, hbt bcs, 1.32 V, 125 C) puts the tail node at 0.603 V, and the sizing at fast_hot
       at 0.594 V.
     - The bias bench on the schematic of ``ilfd2``: tail error +1.05% at fast_hot, +0.11% at
       tt and -0.49% at slow_cold (doc/bias.md, tests/test_bias_figures.py). The divide bench:
       pending row ``ilfd2:spec:tail_current``.
   * - R11
     - Above about 7 MHz the coupling capacitors behind rhigh no longer load the common gate,
       and with 20 kOhm the bias loop had 33 degrees at slow_cold and -4 at fast_hot.
     - serious
     - The compensation capacitor (cap_cmim, 60 x 60 um) sits on VB ahead of the core's rhigh.
       The loop bench cuts the bias cell's port VB with the core, its rhigh, the coupling
       capacitors and the 50 ohm injection ports on the load side, so the loop through the core
       is in the figure too.
     - Own row ``bias_loop_margin`` in the signoff run, on the schematic of ``ilfd2`` with the
       regulated tail: 60.1 to 68.9 degrees at every corner at 1.08, 1.2 and 1.32 V, and 60.5
       to 70.1 degrees at the other rhigh corner of each at the same supplies
       (doc/runs/bias_study.py, doc/bias.md). Cut at a port:
       tests/test_loop.py. After layout: pending row ``ilfd2:spec:bias_loop_margin``.
   * - R12
     - Each HBT instance carries 0.1 to 1 uA, so the core node falls to about 0.45 V at
       125 C, below a VREF of 0.6 V and the tail node, and the cascodes can't hold the copies'
       drains there.
     - serious
     - VREF near 0.3 V. The sized single-unit instance carries 1.19 uA at 125 C (data/array.yaml),
       so na sits at 0.545 V at fast_hot, and VREF at 0.30 V leaves the R3 cascode 0.25 V. The
       copy error is run at -40, 27 and 125 C (R5).
     - ``darlock size bgr`` (doc/bgr_sizing.md, tests/test_size_bgr.py). The tc bench in the
       signoff run, on the schematic: 27.51 ppm/C at fast_hot (doc/bgr_benches.md). After
       extraction: pending row ``ilfd2:spec:vref_tc``.
   * - R13
     - sg13_lv_nmos at 0.13 um gives the tail mirror's reference device a mismatch that
       exceeds the 5% tail row at three sigma, and the specification's row is judged at the
       corners only.
     - serious
     - The reference device is a finger of Minj (5.5/0.13 um), repeated where the budget
       allows, at Minj's current density with its drain at Minj's Vds. At the 250 uA that the
       bias budget of 0.5 mA on VDDA allows, one finger gives 3.78% sigma alone and Minj's own
       instance 1.94%, 4.34% together. Even a reference as large as Minj leaves 2.19%, because
       Minj is one instance of 8 fingers (doc/runs/tail_mirror_mc.py). The mirror was
       replaced by the regulation of R32.
     - Own row ``tail_current_mismatch`` in the signoff run, on the schematic of ``ilfd2``:
       with the mirror 9 of 40 samples over 5%, worst 9.88%, sigma 3.98%; with the regulated
       tail none, worst 1.17%, sigma 0.64% (doc/bias.md, tests/test_bias_figures.py). After
       layout: pending row ``ilfd2:spec:tail_current_mismatch``.
   * - R14
     - The 2fo ripple lies above VCC - Vbe, so the tail node reaches 0.70 V at fast_hot with
       full swing, above the amplifier's planned range.
     - moderate
     - With the regulation of R32 the amplifier no longer reads the tail node. Its inputs sit
       at 20 to 30 mV on a PMOS pair, and Rs's voltage is RC-filtered (rhigh 0.5/2 um,
       cap_cmim 10 x 10 um) before it. The ripple on Rs was not run.
     - No bench runs the locked divider's ripple against the filter yet: pending row
       ``ilfd2:spec:tail_current``.
   * - R15
     - With VDDA up and VCC off the amplifier sees the tail node at 0 V and drives the common
       gate to VDDA, and the pair takes 15 to 39 mA when VCC arrives.
     - moderate
     - While VCC is low transmission gates join VB to IREF and to the drain of a replica, a
       finger of Minj, so the replica is a diode carrying IREF and VB is parked at the gate
       voltage of that corner. VCC is sensed on gates only. The gates open some 0.3 us after
       VCC crosses the first inverter's threshold.
     - Own row ``bias_vcc_late`` in the signoff run, on the schematic of ``ilfd2`` with the
       regulated tail: VCC stepped 50 us after VDDA's ramp peaks at 2.06, 1.77 and 2.47 mA at
       tt, slow_cold and fast_hot (doc/bias.md, tests/test_bias_figures.py). A slow VCC ramp is not run. After
       layout: pending row ``ilfd2:spec:bias_vcc_late``.
   * - R16
     - Minj of 480/0.5 um with 1.5 of the 2.0 mA tail locks over 0.71% on a 0.5 nH tank and
       1.17 to 1.25% on a 1.0 nH one, against 2.85% needed. Its 1.15 pF gate shunts the drive.
     - serious
     - Minj at 0.13 um carries the whole tail on a tank near 1.5 nH. The sizing now chooses
       60.5/0.13 um (11 fingers, R20, R33) and a two-turn inductor3 of 1.50 nH. An rppd load
       across the tank sets the free-running swing to 350 mVpp at slow_hot, the point of least
       swing, and the loaded Q with it. The gate sees 35 to 36 mV of the 50 mV drive.
     - ``darlock size ilfd`` and its lock runs at five points (doc/ilfd_sizing.md,
       tests/test_size.py), and ``darlock lockscan`` (doc/lockscan.md, tests/test_scan.py).
       Lock bench: pending row ``ilfd2:spec:lock_range``.
   * - R17
     - With the tank's halves coupled at k = 0.6 the common-mode resonance sits near 24 GHz,
       where the tail injects. The lock window moves off the free-running 2fo, and at
       fast_hot the upper half-range falls to 2.68% against 2.85%.
     - serious
     - The inductor model has the centre tap and the coupling of its halves, both from the
       PCell's drawn polygons, and k is checked against a second calculation. The planned
       two-turn geometry (w 5 um, d 160 um) gives k = 0.601, where Neumann's integral gives
       0.589, and 1486 pH where Mohan's expression gives 1612 pH (doc/inductor.md). The
       PCell cannot draw the plan's three turns (its outer turn is left open), so odd counts
       are refused. The sized geometry's k is 0.593 against 0.580 from Neumann's integral. The
       lock runs of the sizing are repeated with k forced to 0.5 and 0.75 at the
       specification's three corners. With the 165 um Minj, k = 0.5 left 2.60 to 2.84% on each
       side and lost 23.5 GHz at all three. With the 60.5 um Minj of the sense repair the
       narrowest window at k = 0.5 is 4.29% below and 3.49% above 2f_free (slow_cold), and all
       three inputs lock at every corner and k.
     - Model and its second calculations: tests/test_inductor.py. Lock runs over k:
       ``darlock size ilfd`` (doc/ilfd_sizing.md). Lock bench: pending row
       ``ilfd2:spec:lock_range``.
   * - R18
     - The band covered the three corners only. At ss, wcs, 125 C and 1.08 V the top code
       free-ran 1.38% below the 24.174 GHz target, where 0.75% was allowed.
     - serious
     - The band is sized on the range's frequency extremes as well as the corners, with its
       spare codes at the top, and the fixed capacitor is set again from the extracted tank.
       ``darlock size ilfd`` sizes four bits on five points. slow_hot sets the top at code 2,
       leaving codes 0 and 1 spare (about 1.8% of 2fo), fast_cold sets the bottom at code 15,
       and every point lies within 0.30% of the 24.288 GHz target.
     - Band and residues: ``darlock size ilfd`` (doc/ilfd_sizing.md, tests/test_band.py,
       tests/test_size.py). The fixed capacitor on the extracted tank: pending rows
       ``darlock:case:band_after_extraction`` and ``darlock:cell:ilfd2``.
   * - R19
     - Every divider bench carries the bandgap's array, about 0.6 s an instance in a 35 ns
       lock run, and the M = 32, k = 4 array had 288 instances.
     - serious
     - The array's instances, dummies and the sense device included, are a budget of about
       150. ``darlock array`` counts them and chose 145 (S 20, M 10, k 16).
       One 35 ns lock run of the core took 5.9 s alone, 47.2 s beside the array and 103.6 s
       beside the whole cell, whose other devices cost more than the array
       (``.venv/bin/python benchmarks/array_cost.py designs/bgr.yaml /tmp/s33/array_cost``, run of
       2026-12-23; *Bandgap sizing*, section Simulation cost).
     - Count and choice: tests/test_mismatch.py. Segments: pending row
       ``darlock:case:bgr_segment_cost``.
   * - R20
     - Minj is the whole tail, so a narrowed Minj locks over a wider range and the
       narrowed-injection fault can't fail lock_range.
     - serious
     - None in the circuit. The sizing searches Minj from 4 to 30 fingers and takes the
       widest window at tt of the widths with headroom under the bias amplifier's ceiling
       (R33). With Rs in its source the window peaks at 6 and 8 fingers (9.75% on the starting
       band) and narrows below (8.81% at 4); 11 fingers is the narrowest with headroom (9.38%).
       The fault stays to be planted as written on lock_range with the lock bench.
     - Width search: ``darlock size ilfd`` (doc/ilfd_sizing.md, tests/test_size.py). Fault:
       pending row ``darlock:fault:narrowed_injection``.
   * - R21
     - A part calibrated at -40 C with a residue below about -0.15% lost 24.5 GHz at 125 C,
       because 2fo fell 1.37% on its code.
     - serious
     - The calibration target is set so that the window holds 23.5 to 24.5 GHz with the
       residue at its worst and the whole drift in either direction. The sizing runs a
       calibration at -40 C with lock at 125 C at the slow extreme, and the reverse at the fast
       extreme. Both lock at the three inputs (2fo moved -1.30% and +0.96%). With the narrowest
       window of the five points and a 0.5% residue, lock holds after 361 C of warming or
       256 C of cooling, so over the whole 165 C range.
     - Target, drift runs and the allowance: ``darlock size ilfd`` (doc/ilfd_sizing.md,
       tests/test_band.py, tests/test_size.py). The same on the extracted tank: pending row
       ``darlock:case:band_after_extraction``.
   * - R22
     - The range's frequency extremes lie at crossed resistor corners, 9.4% apart at one code,
       which three bits with spare steps can't cover within 0.75%.
     - major
     - Four bits, with the extremes slow_hot (ss, cap and hbt wcs, res bcs, 125 C, 1.08 V) and
       fast_cold (ff, cap and hbt bcs, res wcs, -40 C, 1.32 V) among the sized points. On the
       sized core they lie 10.3 to 10.9% apart at one code. The step is 0.69 to 0.92% near each
       point's code, the residue at most 0.5%. Every switch has an even finger count, because
       a one-finger least bit stepped 12% short and left 1.1% steps (run on the tree of
       commit e28dde6).
     - ``darlock size ilfd`` and ``darlock lockscan --corners slow_hot,fast_cold``
       (doc/ilfd_sizing.md, doc/lockscan.md, tests/test_band.py, tests/test_scan.py). The
       other crossings: pending row ``darlock:crossings``.
   * - R23
     - A fixed clamp at 1.3 times the highest normal gate voltage still lets 9.5 to 27 mA
       through when VCC arrives, because the corners need very different gate voltages.
     - moderate
     - No clamp: VB is parked on the gate voltage of a replica of one of Minj's fingers at
       IREF (R15), which follows the corner. Before VCC steps, VB sits at 0.653 V at tt,
       0.690 V at slow_cold and 0.587 V at fast_hot against 0.667, 0.748 and 0.558 V in
       operation. With VCC stepped 10 us after VDDA's ramp the peaks are 2.06, 1.77 and
       2.45 mA (doc/runs/bias_study.py).
     - The vcc_late bench at the three corners in the signoff run (doc/bias.md). Pending row
       ``ilfd2:spec:bias_vcc_late``.
   * - R24
     - The kit's emission coefficient puts the array's dVbe 1.2 to 4.1% above VT ln 8k at every
       current, so a check against the ideal formula fails every array.
     - moderate
     - The low-current check compares dVbe at the chosen currents with dVbe at ten times them,
       at 125 C, within 0.1%. ``darlock array`` runs it for every point. No point within the
       share's bound, the budget and the 10 nA floor passes; the chosen one (S 20, M 10, k 16)
       gives 0.124%, the least of them, against 0.595% for the earlier M 9, k 32, whose
       single-unit instance ran at 47 uA at ten times its current (doc/mismatch.md).
     - Check: tests/test_mismatch.py. Pending row ``darlock:case:bgr_dvbe_low_current``.
   * - R25
     - The bandgap's first loop, at the mirror gate pg, had 2.7 degrees of phase margin at tt
       and -9.7 with slow_cold's process and temperature at 1.2 V, where VREF oscillated near
       2 MHz after the ramp; the three corners did not show it.
     - serious
     - The first pair's tail fell from four fingers' current to one, pg gained 46.7 pF of
       cap_cmim (six 72 x 72 um instances), and the pair, 0.3 in W/L and 380 um2, keeps the
       crossover at 66 to 144 kHz, well below nb's pole. ``darlock size bgr`` gives the first
       loop 64.8 to 83.4 degrees and the second 49.7 to 51.0 at the three corners and the
       supply crossings, and over 40 samples at each loop's worst point 63.8 and
       47.8 degrees; it refuses a design under 45 degrees at any of them (doc/bgr_sizing.md).
     - Loop gain and margin reader: tests/test_loop.py; refusal: tests/test_size_bgr.py. The
       loop bench with the own row ``vref_loop_margin`` and the startup bench with
       ``vref_startup_supply`` at every corner at 1.08, 1.2 and 1.32 V in the signoff run, on
       the schematic (doc/bgr_benches.md). Pending rows ``ilfd2:spec:vref_loop_margin``,
       ``ilfd2:spec:vref_startup_supply`` and ``darlock:case:bgr_gain_slow_cold``.

   * - R32
     - The tail mirrored from one 5.5/0.13 um finger at 248 uA gave a sigma of 3.98% over 40
       samples at tt, 9 of them over 5%, because the kit draws each instance's length and
       threshold error once whatever its width.
     - not given
     - The tail is regulated on Rs in Minj's source, eight 10/3.6 um rppd units in the cell
       ``sense`` (12.57 ohm, 25.1 mV at 2 mA), against IREF on Rref, a ninth unit, in the same
       cell. Minj's source is the core's port SENSE. ``darlock top`` checks Rref over Rs
       against the sized tail over IREF (8) and refuses 7 and 9. Over 40 samples at tt the
       tail error has a sigma of 0.64% and a worst of 1.17%; at the corners +0.11%, -0.49% and
       +1.05% (doc/bias.md).
     - Own row ``tail_current_mismatch`` in the signoff run, on the schematic of ``ilfd2``
       (tests/test_bias.py, tests/test_bias_figures.py). After layout: pending rows
       ``ilfd2:spec:tail_current_mismatch``, ``ilfd2:spec:tail_current`` and
       ``darlock:cell:sense``.
   * - R33
     - At ss, hbt wcs, res bcs, -40 C and 1.08 V IREF is 10% up and Rs 10% down, and Minj's
       gate with a three-sigma short length needed 0.789 V against the 0.78 V ceiling of the
       amplifier of that time.
     - not given
     - ``darlock size ilfd`` runs its headroom check at the five points and that crossing,
       with three sigma of Minj's threshold and length, and keeps 30 mV under the ceiling.
       The ceiling is the highest VB at which the bias amplifier holds SENSE within 1% of
       REF: a first run with the amplifier's highest output as the ceiling chose 6 fingers,
       and the crossings run then gave -2.96% at slow_hot (worst -4.10% of 40), where the
       amplifier's gain at that VB had fallen to 90. With the output mirror at 32/8 um and the
       ceiling so defined, slow_hot binds (0.741 V), and 11 fingers keep 1.3 mV inside the
       rule. The lock window at tt is 6.73% below and 4.76% above 2f_free. Over 40 samples at
       the crossing the tail error is -0.54% mean, 1.16% sigma, worst -2.74%.
     - Headroom table: ``darlock size ilfd`` (doc/ilfd_sizing.md, tests/test_size.py). The
       crossing's tail: doc/runs/tail_crossings.py (doc/bias.md), outside CI, and pending row
       ``darlock:crossings``.
   * - R34
     - A PMOS pair at 25 mV into diode NMOS loads of 200 um2 gave 0.84 to 0.90 mV of offset
       sigma, 2.7% of tail at 20 mV.
     - not given
     - The pair (300/3.3 um) folds into NMOS sinks of 240/16 um with NMOS cascodes and a PMOS
       output mirror onto VB, the folding nodes at 0.17 to 0.22 V. Over 200 samples the
       offset sigma is 0.169 mV at tt and 0.167 mV at slow_cold (0.84% of a 20 mV sense,
       0.56% of 30 mV), and the gain at the macro's VB is about 1340 and 1390
       (doc/runs/bias_offset_mc.py, doc/bias.md).
     - The offset run outside CI, and the own row ``tail_current_mismatch``. After layout:
       pending row ``darlock:cell:bias``.
   * - R35
     - Every 0.1 ohm inside the sense loop costs 0.8 to 1% of tail, and Metal1 buses moved the
       tail by -3.8% to +0.8% in a probe; signoff's default parasitics put no resistance in
       wires.
     - not given
     - Not built: the sense cell exists as a schematic only. Its layout with identical feed
       and return trees, the tap at the roots of Rs's trees and parasitics = "rc" is still to
       be drawn.
     - Pending row ``darlock:cell:sense``.
   * - R36
     - A divider run of 20 to 35 ns keeps VB at its operating-point value while the
       oscillation lifts the tail node by 10 to 42 mV, which raised Minj's current by up to
       4.5% at ss -40 C.
     - not given
     - The divide bench settles the loop first and confirms SENSE against REF within 0.5%
       before it prints the tail error. The divide bench is not built.
     - Pending row ``ilfd2:spec:tail_current``.

Sources and status
------------------

R1 to R8 come from the first review and R9 and R10 from the second. R17 came with the inductor
model and R16 with the divider's sizing. R18, R20, R21 and R22 came with the band repair of
``darlock size ilfd``, R12, R19 and R24 with ``darlock size bgr``, and R25 with its repair
(issue 32), R11, R13 to R15 and R23 with the bias cell (issue 24), and R32 to R36 with the
tail regulation (issue 43). R26 to R31 and R37 to R39 of the review are not in this table yet:
they belong to parts not built here (views, the Verilog-A model, the phase-noise study, the
joined extraction and the bandgap's repair). No limit of the
specification was changed.

Built so far are the layout and schematic of ``ilfd2_core``, the shield check (``darlock
shield``), the drc, lvs and pex of that cell in ``signoff run signoff/ilfd2.toml``, the model of
the tank's ``inductor3`` (doc/inductor.md), the measured mismatch (doc/mismatch.md), the
divider's sizing (doc/ilfd_sizing.md), the bandgap's schematic and sizing (doc/bgr_sizing.md),
the bandgap's tc, vref and startup benches, which signoff runs on its schematic
(doc/bgr_benches.md), and the bias cell, the sense cell and the macro top as schematics with
their bias, loop and VCC-step benches (doc/bias.md). The simulations in this project are the operating point of
doc/runs/tail_node.sp, made for R10, the AC check of the inductor model, the Monte Carlo runs
of MOS pairs and of the HBT array, the DC, AC and transient runs of ``darlock size ilfd`` and
``darlock size bgr`` at schematic level, the bandgap's and the bias cell's benches in
``signoff run signoff/ilfd2.toml``, the bias amplifier's offset run, the tail's crossings run
and the bias study under doc/runs, and the timing runs of benchmarks/array_cost.py. The review
gives no severity for R32 to R36.

Where a cover is not built yet, the row points at its key in signoff/pending, which CI prints
on every run. tests/test_review.py fails when a row names a pending key or a test file that
does not exist.
