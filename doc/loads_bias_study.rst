Bias of the load segments and the trim range
============================================

Design
------

The common-mode loop holds the outputs at ``vcm`` with the trim pair of
``pga_cmfb``, which carries the part of each side's current that the PMOS load
segments leave. The sizing centres the trim current at 55.35 uA a side and gives
it a range of 27.67 to 83.02 uA (``trim_range`` = 0.5 of ``specs/pga.toml``).
The segments take their gate voltage ``vbp`` from the bias cell. ``ibias``
flows into the diode ``MBN``, which is the tail bias line of the arrays, the
nfet ``MBM`` mirrors it into the PMOS diode ``MBP``, and ``MBP`` sets ``vbp``.

An error of ``MBN`` moves the tails and ``MBM`` together, so the array current
and the load current move by the same share and the trim moves little. An error
of ``MBM`` against ``MBN`` moves only the loads, and with them the trim by that
share of the whole load current. The branch through ``MBM`` and ``MBP`` sets
that error by its area, and the sizing draws it as a whole number of tail and
load fingers at their own densities (``bias_cell`` of
``src/pennant/pga_cells.py``), so that its current sets its size.

Study
-----

``pennant commonmode`` ran the operating point at codes 0, 15, 16 and 31 at tt
for 30 mismatch samples with the seeds 1 to 30, on the schematic, with the bias
cell of the schematic of commit 2cbb8d7 changed as the table says and nothing
else. Each changed netlist is ``netlist/pga.spice`` of that commit with the
``mult`` and ``m`` of the named devices multiplied, kept in ``build/study_bias/``
and not committed. The last row adds 150 uA of ideal reference inside the
bias cell for the study alone, so that all three bias devices are sixteen times
larger at the same density.

.. list-table::
   :header-rows: 1

   * - Bias cell
     - Branch current
     - Trim sigma, code 0
     - Trim sigma, code 31
     - Output common mode sigma, code 31
     - Samples with a trim outside its range
   * - As sized at 10 uA (5 ``MBM``, 12 ``MBP`` fingers)
     - 10 uA
     - 15.4 uA
     - 17.6 uA
     - 64.1 mV
     - 11 of 30
   * - ``MBM`` and ``MBP`` four times larger
     - 40 uA
     - 8.0 uA
     - 9.0 uA
     - 24.2 mV
     - 3 of 30
   * - ``MBM`` and ``MBP`` eight times larger
     - 80 uA
     - 5.9 uA
     - 6.6 uA
     - 17.3 mV
     - none
   * - All three sixteen times larger, study only
     - 160 uA
     - 4.0 uA
     - 4.6 uA
     - 12.9 mV
     - none

The first row comes from the run of ``make commonmode`` at commit 995c3c6, whose
netlist equals that of 2cbb8d7. The sigma is that of the outp side. The spread
falls with the branch's area as the mirror's mismatch predicts, and the last row
shows what remains from the loads, the arrays and the CMFB.

Choice
------

The sizing now runs the branch at 80 uA (``bias_branch_ua``), with 40 ``MBM``
and 96 ``MBP`` fingers. ``make commonmode`` on the schematic of the new sizing
gives the third row's figures exactly, since its netlist is the one of that row.
The supply current rises by 70 uA, which is more than the 0.05 mA that the plan's
supply budget gives the bias. The specification's 2.0 mA is far off. The
sizing's length study and every other device stay as they were.

Even so, the trim of code 31 sits 2.2 sigma under the top of its range and the
trim of codes 15 and 16 2.6 sigma over its bottom, because the codes' own needs
span 36 to 68 uA about a centre of 52 uA, where the sizing takes 55.35 uA. A
larger sample run may find misses that 30 samples do not.
