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
       within 0.03 dB (``doc/pga_sizing.rst``). On the schematic the ``ac``
       bench gives 0.475 to 0.568 dB over the corners and 0.468 to 0.505 dB
       over 30 mismatch samples at ``tt`` (``doc/pga.rst``). The extracted
       figures belong to part ``mismatch``.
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
     - ``pennant size pga`` predicts 25.5 MHz at ``ss_hot``, and the schematic
       gives 30.0 MHz there. With the extracted matrix the ``ac`` bench gives
       less than 20 MHz (``doc/arrays.rst``), because the extracted wiring is
       three to ten times the screen's estimates. The row is open, and the
       screen's estimates wait for a layout that meets it.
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
