Drain capacitance check
=======================

This note compares the drain capacitance that the gm/ID tables predict for one
array 2 unit with the capacitance that ngspice sees on the schematic netlist
and on the extracted netlist that ``signoff extract`` writes.

Method
------

``make drain-cap`` extracts ``pga_array2_unit`` and runs
``benches/checks/drain_cap.sp`` twice at ``tt``, once on
``netlist/pga_array2_unit.spice`` and once on
``build/extracted/pga_array2_unit.spice``. The deck holds the gates and drains
at ``vcm`` = 1.2 V and the common source at 0.431 V, the sizing's ``tt`` bias,
and drives ``outp`` with a 1 MHz AC voltage. The capacitance is the imaginary
part of the current into ``outp`` divided by the angular frequency. Every other
net is held at AC ground, so the figure includes the gate-drain capacitance
and the coupling of ``outp`` to all other nets.

The prediction is the drain capacitance per width of the table (intrinsic,
overlap and junction of an interior finger) times the 6 fingers of 1.68 um of
side B, as ``pennant size unit`` prints it.

Results
-------

The figures come from ``pennant size unit`` and ``make drain-cap`` at commit
2e693ee. The unit cell layout and the ``drain-cap`` target have since been
replaced by the slice matrix, so this check is not run any more. The wiring
capacitance of the matrix is in ``doc/arrays.rst``.

.. list-table::
   :header-rows: 1

   * - Source
     - Capacitance at ``outp`` (fF)
     - Side current (uA)
   * - gm/ID table prediction, devices only
     - 5.21
     - 7.15
   * - ngspice on the schematic netlist
     - 5.74
     - 7.65
   * - ngspice on the extracted netlist
     - 16.41
     - 7.66
   * - wiring capacitance on ``outp`` in the extracted netlist
     - 10.67
     -

The extracted figure is the schematic's device capacitance plus the wiring,
5.74 fF + 10.67 fF = 16.41 fF. The table predicts 9 % less device capacitance
than the schematic, because each half-side of three fingers ends in a drain
that is not shared, while the table assumes interior fingers with shared
diffusion. The wiring is about twice the device capacitance of one array 2
unit. The largest parts in the extracted netlist are 5.01 fF to ``outn``,
2.61 fF to ``vss``, 1.33 fF to ``g2n`` and 1.13 fF to ``s2``. The full sizing
must count this wiring per tile when it predicts the code-31 bandwidth.
