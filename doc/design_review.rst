Design review findings
======================

This table keeps the findings of the design review that the plan of the PGA
went through before design work began. Each finding stands with its failing
case, its severity, the fix that the design carries and the test or run that
covers it. Where that test belongs to a part
that is not built yet, the table names the part, and ``signoff/pending`` lists
the part.

The design is the 5-bit all-NMOS reconfigurable PGA of "A Binary-Weighted
Switching and Reconfiguration-Based Programmable Gain Amplifier" (Section IV).
Two arrays of NMOS pairs share the outputs. One is the input transconductor and
the other the diode-connected load, and the MSB swaps their roles.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The role-swap gates pass a node near 1.1 V. At ``ss_cold`` the nfet half
       is off and the pfet half is in weak inversion, while the array 1 gate
       line at code 31 carries about 1.7 pF plus 1.8 pF of Miller capacitance.
     - high
     - Role switches are ``pfet_01v8_lvt`` with an ``nfet_01v8_lvt`` partner
       where it lowers the resistance, sized at ``ss_cold`` at the lowest output
       common mode with the Miller term in the load. The gm/ID tables already
       hold both lvt devices at all five corners.
     - ``pennant size pga`` characterises both lvt devices in ngspice at every
       corner at 0.1 V below ``vcm`` and prints the switch table of the sizing
       report (``doc/pga_sizing.rst``). The nfet partner is off at ``ss_cold``
       (over 100 MOhm um), so the tool leaves it out. Each input switch is
       sized for its pole with the Miller term, each diode switch for the
       peaking budget. The ``ac`` and ``peaking`` rows at ``ss_cold`` belong
       to part ``bench_ac``.
   * - R2
     - A CMFB that carries the whole PMOS load current, which changes 2.2 times
       with the code, leaves 11 to 15 degrees of phase margin and 60 %
       overshoot at codes 0 and 31.
     - high
     - PMOS load units switch with the array units and are mirrored from
       ``ibias``. The CMFB trims at most 20 % of the load current. The tool
       predicts the common-mode phase margin.
     - The schematic holds one PMOS load segment a side for every group of
       each array, switched with it, and a trim pair that carries 10 % of the
       array current (``netlist/pga_loads.spice``, ``netlist/pga_cmfb.spice``).
       ``pennant size pga`` predicts 74.8 to 78.4 degrees of common-mode
       margin at codes 0, 15, 16 and 31 over the five corners.
       ``tests/test_pga.py`` checks the overshoot formula at known margins.
       The ``cm_overshoot`` row belongs to part ``bench_cmstep``.
   * - R3
     - Output conductance scales with the array current. At one array 2 unit
       gm at code 31 it adds 0.24 dB, and the gain-error budget sums to 0.93 dB.
     - medium
     - ``k = 6`` and ``beta = 22/6``. ``pennant size unit`` chooses gm/ID and L
       of the array finger so that the NMOS arrays' output conductance at code
       31 stays under half an array 2 unit gm at every corner.
     - ``pennant size unit`` and ``tests/test_size.py``. The sizing at commit
       2e693ee chose L = 2.5 um and gm/ID 14, which holds the NMOS arrays at
       0.415 to 0.424 of a unit gm over the five corners (``doc/unit_cells.rst``).
       ``pennant size pga`` adds the PMOS loads and the trim, which bring the
       total to 0.56 to 1.12 of a unit gm, above the plan's half. It predicts
       the gain per code with that conductance, 0.49 to 0.60 dB of gain error
       against its 0.6 dB budget. ``pennant operating`` puts the simulated gain
       of the schematic at ``tt`` beside the prediction, and every code agrees
       within 0.05 dB (``doc/pga_sizing.rst``). The ``gain_error`` row with 30
       samples belongs to parts ``bench_ac`` and ``mismatch``.
   * - R4
     - The diode-side role switch makes the load an active inductor. The
       response peaks 8 dB at codes 15 and 16 and 19 dB at code 0.
     - medium
     - Diode-side switches are sized for a damping factor of at least 0.5. A
       binding row limits peaking to 1 dB at every code.
     - Part ``bench_ac`` (``peaking`` row at every code and corner). Not built
       yet.
   * - R5
     - The CI budget had no run count, so the spread bench swept five corners
       five times, about 3,000 extracted code solves.
     - medium
     - The spread bench is ``no_corners`` and writes its own corner headers.
       Each deck loops the 32 codes in one ngspice run.
     - Part ``bench_spread`` (its gains against the ``ac`` bench's) and the
       timed CI run of each issue. Not built yet.
   * - R6
     - The headroom at ``ss_cold`` left ``vcm`` a window of 10 mV.
     - medium
     - PMOS loads run near 0.3 V, and ``vcm`` is chosen at the centre of the
       window at ``ss_cold`` with at least 150 mV of window.
     - ``pennant size pga`` centres ``vcm`` (1.268 V) in the 300 mV window at
       ``ss_cold``, checks that every corner's window holds it (the narrowest
       is 233 mV at ``ss_hot``), and prints the headroom table per corner.
       ``tests/test_pga.py`` holds a ``vcm`` just outside a window and a window
       just under 150 mV. ``pennant operating`` runs the operating point of all
       1,007 devices at all 32 codes at every corner, and every array, tail,
       load, trim, CMFB and bias device that conducts is saturated. The least
       margin is 104 mV, a tail at code 31 at ``ss_hot``
       (``build/pga/operating/op_report.txt``, with every device in
       ``op_devices.txt``).
   * - R7
     - Odd finger counts (21 and 5) cannot be interdigitated ABBA, and groups of
       5 and 1 tiles cannot share a centroid in an even-sided matrix.
     - low
     - Finger counts are even, 22 for an array 1 unit and 6 for an array 2
       unit. Each unit's pair row is A B B A, with each side split into two
       halves of 11 or 3 fingers.
     - LVS of both unit cells in ``signoff run``, and the centroid test of each
       unit's pair row in ``tests/test_layout.py``. The matrix centroid test
       belongs to part ``pga_layout``.
   * - R8
     - The bandwidth budget line was miscalculated. 500 uS into 1.6 pF is
       49.7 MHz, not 55 MHz, and about 42 MHz at ``tt`` with parasitics.
     - low
     - The budget line is corrected in the plan.
     - Part ``bench_ac`` (``bandwidth`` row). Not built yet.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - No.
     - Case
     - Rule for the design
     - State
   * - 1
     - The spread bench writes its own corner headers, but its gains were to be
       compared with the ``ac`` bench only at ``tt``. A temperature or model
       setting that never takes effect gives ``tt`` results at every corner,
       still matches at ``tt``, and can pass ``gain_spread`` with a block whose
       gain moves 2.5 dB.
     - Compare all 32 gains of the spread bench with those of the ``ac`` bench
       at each of the five corners, and fail on any difference.
     - Not built yet. The rule stands in the reason of
       ``pga:spec:gain_spread`` and of part ``bench_spread`` in
       ``signoff/pending``.
