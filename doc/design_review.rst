Design review
=============

The findings below come from the reviews of the plan (darlock architecture), as Design
review of the darlock plan records them. We keep each finding with its failing case, the fix
in the plan as it now stands and what covers it here. Where the cover is not built yet, the
row points at its key in signoff/pending, which CI prints on every run. No limit of the
specification was changed.

Built so far are the layout and schematic of ``ilfd2_core``, the shield check
(``darlock shield``), the drc, lvs and pex of that cell in ``signoff run
signoff/ilfd2.toml``, the model of the tank's ``inductor3`` (doc/inductor.md), the measured mismatch
(doc/mismatch.md) and the divider's sizing (doc/ilfd_sizing.md). The simulations in this
project are the operating point of doc/runs/tail_node.sp, made for R10, the AC check of the
inductor model, the Monte Carlo runs of MOS pairs and of the HBT array, and the DC, AC and
transient runs of ``darlock size ilfd`` at schematic level. tests/test_review.py fails when a row below names a
pending key or a test file that does not exist.

R1 to R8 come from the first review and R9 and R10 from the second. R17 came with the
inductor model and R16 with the divider's sizing. R11 to R15 are entered with the parts they
change.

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
     - Three band-select bits leave a 0.75% residue, so 2.85% half-range is needed. After
       R16 a 0.13 um Minj carries the whole 2.0 mA tail on a tank near 1.5 nH. The sizing
       confirms the half-range with transient lock runs at three corners.
     - ``darlock size ilfd``: with the model's k the half-range is 3.31% or more on each side
       at tt, slow_cold and fast_hot, and 23.5, 24 and 24.5 GHz lock at each
       (doc/ilfd_sizing.md, tests/test_size.py). Lock bench: pending row
       ``ilfd2:spec:lock_range``.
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
       unless the prediction is within a factor of 2 of its edge search at tt. It gave 4.16%
       against 4.95% and 3.49% (doc/ilfd_sizing.md, tests/test_size.py). Edges bench: pending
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
       driven by a second amplifier.
     - Not built. Pending rows ``darlock:cell:bgr`` and ``ilfd2:spec:vref_tc``.
   * - R6
     - A design at exactly 0.5% spread fails the fixed-seed 40-sample row about half the
       time, and the PMOS share was not counted.
     - major
     - The spread is budgeted at 0.40% with named shares, which ``darlock mc`` reports.
       It does so now for the HBT array with an ideal amplifier, mirror and resistors
       (0.255% over 40 runs, doc/mismatch.md). The other shares need the bandgap.
     - Shares and their sum: tests/test_mismatch.py. Other shares: pending rows
       ``darlock:mc`` and ``ilfd2:spec:vref_spread``.
   * - R7
     - The kit's HBT mismatch is one area factor per instance whatever its Nx, so 1 + 8
       instances give 1.94% VREF sigma/mean.
     - serious
     - Each array unit is a cluster of M parallel instances with a branch ratio k, chosen by a
       Monte Carlo of the array. ``darlock array`` found 2.23% at M = 1, k = 1, falling as
       1/sqrt(M), and chose M = 32, k = 4 at 0.262% over 100 runs (doc/mismatch.md,
       designs/bgr.yaml).
     - Study and choice: tests/test_mismatch.py. Spread of the built bandgap: pending rows
       ``darlock:size`` and ``ilfd2:spec:vref_spread``.
   * - R8
     - With rhigh resistors the bandgap reaches 53.5 ppm/C at HBT wcs with res bcs.
     - major
     - R1 to R3 are rppd, and both crossings are run with the real amplifier before layout.
     - Not built. Pending rows ``darlock:cell:bgr``, ``ilfd2:spec:vref_tc`` and
       ``darlock:crossings``.
   * - R9
     - At -40 C both core nodes can rest near 0.5 V with the HBTs off. An amplifier offset
       of 0.3 mV against a 0.06% R2 mismatch makes that point stable, and a start-up that
       releases on branch current leaves VREF near 0.25 V.
     - serious
     - The start-up stays on until current flows in the HBTs, sensed by a small npn13G2
       that shares the single unit's base and emitter, or across R1. The startup ramp also
       runs over 40 mismatch samples at slow_cold and with a forced offset of each sign.
       Nothing was simulated here, because the bandgap is not built. The rule stands in the
       pending row of the bgr cell.
     - Not built. Pending rows ``darlock:cell:bgr``, ``darlock:case:bgr_false_start`` and
       ``ilfd2:spec:vref_startup``.
   * - R10
     - At fast_hot the tail node is near 0.60 V, and the PMOS copy that feeds the tail
       reference branch has its drain at the bandgap's core node, no higher. An NMOS and a
       PMOS cascode between them get no voltage, and the reference device copies at a
       lower Vds than Minj, so the tail current comes out high.
     - serious
     - The reference branch has no NMOS cascode. An amplifier holds the reference device's
       drain at the filtered tail node by driving the common gate of the reference device
       and Minj. The case's premise was run here: doc/runs/tail_node.sp (the pair at 2 mA,
       hbt bcs, 1.32 V, 125 C) puts the tail node at 0.603 V.
     - Not built. Pending rows ``darlock:cell:bias``, ``darlock:case:tail_ref_headroom`` and
       ``ilfd2:spec:tail_current``.
   * - R16
     - Minj of 480/0.5 um with 1.5 of the 2.0 mA tail locks over 0.71% on a 0.5 nH tank and
       1.17 to 1.25% on a 1.0 nH one, against 2.85% needed. Its 1.15 pF gate shunts the drive.
     - serious
     - Minj at 0.13 um carries the whole tail on a tank near 1.5 nH. The sizing chose 165/0.13
       um (30 fingers, which keep 97.7% of the current at 0.18 V at slow_cold) and a two-turn
       inductor3 of 1.50 nH. An rppd load across the tank sets the swing to 339 mVpp at
       fast_hot, and the loaded Q with it. The gate sees 16 to 18 mV of the 50 mV drive.
     - ``darlock size ilfd`` and its lock runs at three corners (doc/ilfd_sizing.md,
       tests/test_size.py), and ``darlock lockscan``, which locks from 23.100 GHz or below to
       24.950 GHz or above at each corner (doc/lockscan.md, tests/test_scan.py). Lock bench:
       pending row ``ilfd2:spec:lock_range``.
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
       are refused. The calibration targets the free-running 2fo that centres the window,
       24.174 GHz, because at tt the window's centre sat 174 MHz below 2f_free. The lock runs of the sizing
       were repeated with k forced to 0.5 and 0.75. At 0.75 the window widens. At 0.5 it is
       2.60 to 2.84% on each side and 23.5 GHz is lost at all three corners. The sized
       geometry's k is 0.593 against 0.580 from Neumann's integral.
     - Model and its second calculations: tests/test_inductor.py. Lock runs over k:
       ``darlock size ilfd`` (doc/ilfd_sizing.md) and pending row ``darlock:case:lock_k_low``.
       Lock bench: pending row ``ilfd2:spec:lock_range``.
