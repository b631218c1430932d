Design review
=============

The design review of the plan (Design review of the darlock plan) found eight faults. Each is
kept below with its failing case, the change made to the plan and what covers it in this
project. A cover that is not built yet points at its row in
signoff/pending, which CI prints on every run. No limit of the specification was changed.

The only parts built so far are the layout and schematic of ``ilfd2_core``, the shield check
(``darlock shield``) and the sign-off run of drc, lvs and pex on that cell. Nothing below has
been simulated in this project yet.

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
     - Minj carries 1.5 mA of the 2.0 mA tail, the band select has three bits, and the lock
       budget uses k i_inj / (Q Itail) with k from 1/6 to 1/3, confirmed by transient lock runs
       at three corners.
     - Not built. Pending rows ``darlock:size``, ``ilfd2:spec:lock_range`` and
       ``ilfd2:bench:lock``.
   * - R2
     - Mdummy biased like Minj draws 0.4 to 0.48 mA from VCC, a tail error of 20 to 28%.
     - serious
     - Mdummy keeps Minj's size and gate bias with drain and source on VSS. This is drawn in
       ``ilfd2_core``: the schematic check refuses any other connection of ``XMdummy``, and
       lvs passes on the layout.
     - Connection: tests/test_schematic.py and the lvs item ``ilfd2_core`` of
       ``signoff run signoff/ilfd2.toml``. Current: pending rows ``ilfd2:spec:tail_current``
       and ``ilfd2:spec:core_current`` (divide bench not built).
   * - R3
     - With Vin taken as the 0.2 V tail voltage the edge relation predicts 280% half-range
       where the simulation gives about 1%.
     - serious
     - Vin is the amplitude at Minj's gate and a2 is fitted on the real tail devices; the
       predicted edge is compared with one transient edge within a factor of 2.
     - Not built. Pending rows ``darlock:size`` and ``ilfd2:spec:edge_prediction``.
   * - R4
     - 45 mV at 2fo on Minj's gate raises its mean current by 10 to 21%, more than the 5% tail
       row allows if the tail were measured while locked.
     - major
     - The tail row is the quiescent bias, measured over free-running periods at zero
       injection. The locked rise is held by the core current row.
     - Not built. Pending rows ``ilfd2:spec:tail_current``, ``ilfd2:spec:core_current`` and
       ``ilfd2:bench:divide``.
   * - R5
     - The bandgap's mirror copies at 0.29 to 0.49 V Vsd against 0.48 V in the R3 branch, a
       copy error up to 2.4% where the TC box allows 0.66%.
     - major
     - The R3 and reference-current branches copy at the core node's Vsd through a cascode
       driven by a second amplifier.
     - Not built. Pending rows ``ilfd2:cell:bgr`` and ``ilfd2:spec:vref_tc``.
   * - R6
     - A design at exactly 0.5% spread fails the fixed-seed 40-sample row about half the
       time, and the PMOS share was not counted.
     - major
     - The spread is budgeted at 0.40% with named shares, which ``darlock mc`` reports.
     - Not built. Pending rows ``darlock:mc`` and ``ilfd2:spec:vref_spread``.
   * - R7
     - The kit's HBT mismatch is one area factor per instance whatever its Nx, so 1 + 8
       instances give 1.94% VREF sigma/mean.
     - serious
     - Each array unit is a cluster of M parallel instances with a branch ratio k, chosen by a
       Monte Carlo in ``darlock size bgr``; the row is recorded as out of reach if that fails.
     - Not built. Pending rows ``darlock:size`` and ``ilfd2:spec:vref_spread``.
   * - R8
     - With rhigh resistors the bandgap reaches 53.5 ppm/C at HBT wcs with res bcs.
     - major
     - R1 to R3 are rppd, and both crossings are run with the real amplifier before layout.
     - Not built. Pending rows ``ilfd2:cell:bgr`` and ``ilfd2:spec:vref_tc``.
