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
       peaking budget. On the schematic the ``ac`` bench gives at least
       30.6 MHz at code 31 and at most 0.171 dB of peaking at ``ss_cold``
       (``doc/pga.rst``).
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
       On the schematic the ``cmstep`` bench gives at most 0.379 % at codes 0,
       15, 16 and 31, and ``tests/flow/test_cmstep_prediction.py`` holds each
       code's step against the predicted margin (``doc/pga.rst``).
   * - R3
     - Output conductance scales with the array current. At one array 2 unit
       gm at code 31 it adds 0.24 dB, and the gain-error budget sums to 0.93 dB.
     - medium
     - ``k = 6`` and ``beta = 22/6``. The first sizing held the NMOS arrays'
       output conductance at code 31 under half an array 2 unit gm, which chose
       L = 2.5 um. That rule is retired. After the slice matrix was extracted,
       its wiring cost 43 % of the code-31 bandwidth, while the gain error kept
       about 0.4 dB to its row, so a shorter finger buys back capacitance at a
       cost in conductance that the rows can carry. ``pennant size pga`` now
       predicts the gain per code with the conductance of the NMOS arrays, the
       PMOS segments and the trim at every corner, and the finger length is
       chosen from the rows (R16, R17). ``pennant size unit`` keeps the old
       rule only for the unit-cell views.
     - The length table of ``doc/pga_sizing.rst`` and
       ``tests/test_length_study.py``. At commit 00495c8 the study takes
       L = 0.8 um, where the NMOS arrays alone hold 0.69 of a unit gm at
       ``ss_hot`` and all three parts 0.75 to 1.03. The predicted gain error is
       0.528 to 0.580 dB over the corners, and ``pennant operating`` puts every
       code at ``tt`` within 0.032 dB of the prediction. On the schematic the
       ``ac`` bench gives 0.498 to 0.535 dB over the corners.
   * - R4
     - The diode-side role switch makes the load an active inductor. The
       response peaks 8 dB at codes 15 and 16 and 19 dB at code 0.
     - medium
     - Diode-side switches are sized for a damping factor of at least 0.5. A
       binding row limits peaking to 1 dB at every code.
     - The ``peaking`` row of the ``ac`` bench, at all 32 codes and five
       corners in ``signoff run``. The first run on the schematic, at commit
       e978a8d, peaked 2.14 dB at code 0 near 280 MHz against 0.03 dB
       predicted. The half-circuit then lacked the drain transcapacitance
       ``cdg``, and commit de8f596 adds it to the gm/ID tables and to the
       model and resizes. At commit 4ba86c3 the row gives at most 0.171 dB, at
       code 16 at ``ss_cold``, where the sizing predicts its worst, 0.68 dB
       (``doc/pga.rst``). The row after extraction belongs to part
       ``pga_layout``.
   * - R5
     - The CI budget had no run count, so the spread bench swept five corners
       five times, about 3,000 extracted code solves.
     - medium
     - The spread bench is ``no_corners`` and writes its own corner headers.
       Each deck loops the 32 codes in one ngspice run.
     - ``tests/flow/test_ac_second_methods.py`` compares all 32 gains of the
       spread command with those of the ``ac`` bench at each of the five
       corners, equal within 5e-8 dB at commit 4ba86c3. One ``ac`` run at
       ``tt`` takes 14.3 s on one thread on the schematic, and the time of
       every bench is in ``doc/pga.rst``. ``signoff run`` still starts the
       ``no_corners`` command at each corner, 25 ``ac`` runs in all, which
       ``signoff/pending`` lists as ``runs:spread``. The time on the netlist
       extracted with resistance waits for part ``pga_layout``.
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
     - The ``bandwidth`` row of the ``ac`` bench. On the schematic it gives
       30.6 MHz at ``ss_hot`` to 42.5 MHz at ``ff_cold``, beside 25.6 to
       34.0 MHz predicted with the estimated wiring (``doc/pga.rst``).

Findings of the slice matrix review
-----------------------------------

The layout was changed from two unit cells to one matrix of 294 slices, and
the plan was reviewed again. These rows keep that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R9
     - The slices hold no substrate tap, so nearly every slice of a matrix
       of about 262 x 285 um lies farther than 15 um from a p-tap (LU.2), and
       the interior of the PMOS matrix is as far from an n-tap (LU.3).
     - high
     - Every slice holds a contacted p-tap strip on ``vss``, and the PMOS
       matrix has n-tap strips at most 30 um apart.
     - DRC of ``pga_slice`` and ``pga_arrays`` in ``signoff run`` passes in
       Magic's full rules, which hold LU.2 (``doc/arrays.rst``). Each slice has
       a contacted tap strip. The PMOS matrix and its n-tap strips wait for
       part ``pga_layout``.
   * - R10
     - A damping factor of 0.5 still peaks 1.25 dB, and the bridging
       gate-drain capacitance adds a zero, so a time-constant rule does not
       bound the peaking.
     - high
     - The tool computes the peaking of the two-node model with switch and
       line resistance at every code and corner and sizes each diode-side
       switch for at most 0.7 dB.
     - ``pennant size pga`` prints the predicted peaking of each code at
       ``ss_cold`` (at most 0.65 dB with the extracted gate lines). The gate
       line resistance of the model is the extracted one, 7 ohm for array 1
       and 8 ohm for array 2 (``pennant gateline``, checked against a hand
       value by ``tests/flow/test_gateline.py``). The ``peaking`` row with the
       extracted matrix is in ``doc/arrays.rst``. The row on the full
       extracted block waits for part ``pga_layout``.
   * - R11
     - A schematic built from unit cells and a layout built from slices do
       not match in LVS.
     - medium
     - The schematic is generated from the slice list, one slice subcircuit
       repeated 294 times without ``m=``, with one switch pair per switched
       tail-gate net.
     - ``netlist/pga_arrays.spice`` holds 294 ``pga_slice`` instances and
       eight switch pairs, and ``pennant layout`` places the same slice list.
       LVS of ``pga_slice`` (3 devices) and ``pga_arrays`` (898 devices)
       passes in ``signoff run``.
   * - R12
     - The bandwidth budget left out the off diode gates, the slice drains,
       the array 2 gate line, the output tracks, the PMOS drains and the off
       role switch, and gave 18 to 24 MHz.
     - medium
     - The sizing screen carries every load item and raises the unit current
       until at least 25 MHz is predicted at ``ss_hot``.
     - ``pennant size pga`` counts the wiring that the model of
       ``doc/arrays.rst`` gives for the two matrices of the plan, and at commit
       00495c8 predicts 26.0 MHz at ``ss_hot``. The single matrix at
       L = 0.8 um, extracted with capacitance alone, gives 23.7 MHz there with
       the schematic of the rest, against 17.1 MHz at L = 2.5 um, and the
       sizing's prediction for that matrix is 22.7 MHz. The row waits for the
       two matrices and the rest of the layout.
   * - R13
     - Half of an 11-slice unit is 5.5 slices, and the rounding of the patch
       decides whether the fault is caught.
     - medium
     - The patch keeps five slices and one half slice at the same current
       density, predicted 1.10 dB, and the placer accepts the odd group.
     - The placer takes a group with a half slice, and
       ``tests/test_placement.py`` places 60.5 slices in the fixed group of
       array 1. The half slice cell and the ``[[fault]]`` entry wait for part
       ``fault_half_k_unit``.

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
     - Built. ``tests/flow/test_ac_second_methods.py`` compares the gains at
       each of the five corners and fails on a difference of 1e-4 dB.

Findings of the review of the finger length and the two matrices
-------------------------------------------------------------------

After the slice matrix was extracted, the plan chose the finger length from
the rows with a wiring model fitted to the extraction and split the arrays into
two matrices. The findings below came from that review. R15 belongs to the
two-matrix layout, which is now drawn, except for the place of the diode
switches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R14
     - A ``pfet_01v8`` CMFB diode needs 1.13 to 1.26 V at ``ss_cold``, which
       leaves the sense pairs no drain-source voltage and the common-mode loop
       no gain.
     - high
     - The CMFB diodes and the trim are ``pfet_01v8_lvt``. The headroom window
       from which ``vcm`` is taken now holds the CMFB branch as an upper bound
       beside the main path's, also after the finger changes.
     - ``tests/test_length_study.py`` computes the window at ``ss_cold`` with
       an lvt diode of 0.70 V, where the main path bounds it, and with a
       standard diode of 1.20 V, where the CMFB branch closes it. The headroom
       table of the sizing report gives both bounds. At commit 00495c8 the CMFB
       bound at ``ss_cold`` is 1.559 V against 1.419 V for the main path, and
       ``pennant operating`` finds every device saturated at every code and
       corner.
   * - R15
     - At code 0 the array 1 diode loop peaks with a slope of 0.035 to 0.045 dB
       per ohm of loop resistance in the two-node model. The extraction with
       capacitance alone holds neither the gate-line resistance nor a
       top-level route to the switches, so sign-off would read the peaking
       low, and a layout change that adds loop resistance could not fail CI.
     - high
     - The sizing holds each diode switch at the 0.7 dB budget with the
       switch and gate-line resistance raised 1.5 times
       (``loop_resistance_factor`` in ``specs/pga.toml``), which widened the
       array 1 diode switch from 48 to 72 um and the array 2 one from 8 to
       12 um. ``gate_line_ohm`` now holds 4.5 and 4.0 ohm, 1.1 times the
       extracted lines of commit ea17147 rounded up, and CI fails when an
       extracted line exceeds it. The diode switches are not drawn yet, so
       their place at the feed point of each gate line stays open under
       ``parts:pga_layout``.
     - ``tests/flow/test_gateline.py`` runs ``gateline.check_budget`` on the
       netlist that ``signoff run`` extracts (3.36 to 3.62 ohm at commit
       af5a22e), ``tests/test_gateline.py`` has a line just past its value,
       and ``tests/test_pga.py`` checks that the peaking check takes the
       factor. The resistance run of ``doc/arrays.rst`` gives the peaking of
       every code with resistance beside the one with capacitance alone.
   * - R16
     - A shorter finger has less gate area, so the mismatch term of the gain
       error grows, and at short lengths the finger falls under the width of
       the gm/ID tables and of the kit.
     - medium
     - The length study scales the spread of the gain error and of each code
       step with the square root of the gate area of the pair and of the tail,
       the worse of the two, calibrated on the 30-sample run of the drawn
       finger (``specs/mismatch.toml``). A finger narrower than the 1 um of
       the tables is rejected.
     - ``tests/test_mismatch.py`` checks the calibration against a hand value
       and ``tests/test_length_study.py`` rejects a 0.99 um finger and takes a
       1.01 um one. The run of commit 89f1e7f at L = 2.5 um gave a gain-error
       sigma of 0.0086 dB. Scaled to L = 0.8 um it predicted 0.020 dB, while
       the 30 samples of commit dd0c9e0 gave 0.062 dB, with one sample at
       0.829 dB. The calibration now comes from those samples, and the study
       predicts 0.729 dB over mismatch at 0.8 um, where it binds. The samples
       of commit 00495c8 give 0.460 to 0.592 dB, and all 32 codes rise in
       each. The tail finger is 0.51 um, under the tables' width, which the
       rule does not hold (see ``doc/pga_sizing.rst``).
   * - R17
     - Step 1 chose ``k`` with half an array 2 unit gm, but a shorter finger
       has more.
     - low
     - The span rule runs again at the conductance of the NMOS arrays of each
       length at its worst corner, and a length at which it gives another
       ``k`` is rejected.
     - ``tests/test_length_study.py`` finds the share at which the rule flips
       from ``k = 6`` to ``k = 5`` (1.095) and rejects a length just past it.
       At commit 00495c8 the chosen finger holds 0.686 at ``ss_hot``, so
       ``k = 6`` stands. With the PMOS segments and the trim the share is 1.03
       at ``ss_hot``, which is still under the flip.
