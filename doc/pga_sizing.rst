PGA sizing and schematic
========================

Design
------

The block is the 5-bit all-NMOS reconfigurable PGA of "A Binary-Weighted
Switching and Reconfiguration-Based Programmable Gain Amplifier" (Section IV).
Two arrays of NMOS differential pairs share the outputs. One array is the input
transconductor and the other the diode-connected load, and ``g4`` swaps their
roles. Both arrays are built from one slice, two fingers of each pair side and
two tail fingers on the slice's own source node. An array 1 unit is 11 slices
and an array 2 unit is 3 slices, so ``beta`` is 22/6 and the block holds 294
slices. Each array has 6 fixed units and switched groups of 1, 2, 4 and 8
units.

``pennant size pga`` writes the cell set into ``build/pga/sizing.json``, and
``pennant views`` turns it into the schematics in ``xschem/`` and the netlists
in ``netlist/``. These cells make up the block.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``pga_slice``
     - pair sides ``MA`` (drain ``outn``) and ``MB`` (drain ``outp``), tail ``MT``
   * - ``pga_arrays``
     - the 294 slices, each written out, and one lvt pass switch and one
       pull-down for each of the eight switched tail-gate nets. The fixed
       groups tap the tail bias line directly.
   * - ``pga_loads``
     - one PMOS load segment a side for each group of each array, with an nfet
       pass switch from ``vbp`` and a pfet pull-up on each switched segment gate
   * - ``pga_cmfb``
     - two NMOS source-coupled pairs that compare each output with ``vcm``,
       ``pfet_01v8_lvt`` diode loads, and the trim pair on the outputs
   * - ``pga_bias``
     - the diode that takes ``ibias`` and is the tail bias line, and the
       mirror into the PMOS unit bias ``vbp``
   * - ``pga_decoder_bit``, ``pga_decoder``
     - ``a[i] = g[i] XNOR g4`` in static CMOS (inverter, AOI22, inverter), and
       the buffer of ``g4`` into ``s`` and ``sb``
   * - ``pga_role_switches``
     - eight ``pfet_01v8_lvt`` switches that tie each array's gate lines to
       ``inp``/``inn`` or to its own drains
   * - ``pga``
     - the top cell

No ideal element is inside the block, and no own subcircuit carries ``m=``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V
   * - ``inp``, ``inn``
     - input
     - differential input, common mode at ``vcm``
   * - ``outp``, ``outn``
     - output
     - differential output, 0.5 pF between them in the testbench
   * - ``g4`` to ``g0``
     - input
     - gain word at CMOS levels, ``g4`` is the MSB
   * - ``vcm``
     - input
     - common-mode reference, 1.268 V from the sizing
   * - ``ibias``
     - input
     - 10 uA sunk into the block

Normal operation
----------------

With ``g4`` high, array 1 is the input and array 2 the load, and the gain rises
from 0.25 dB at code 16 to 21.3 dB at code 31 at ``tt``. With ``g4`` low the
roles swap and the gain runs from -22.2 dB at code 0 to -0.55 dB at code 15.
Array 1 group ``i`` conducts when ``a[i]`` is high and array 2 group ``i`` when
it is low, and each PMOS segment switches with its group. The segments carry
90 % of the array current, and the CMFB drives the trim for the rest, so that
the output common mode follows ``vcm``.

Sizing
------

``pennant size pga`` reads ``specs/pga.toml`` and the limits of
``signoff/pga.limits.toml``, and carries out the six steps of the plan.

1. It takes ``k`` by the span rule, the largest ``k`` whose span with half a
   unit gm of conductance stays at 43 dB or more, which gives ``k = 6`` and
   fingers of 22 and 6 (``pennant law``).
2. It takes the array finger of ``pennant size unit``, L = 2.5 um at gm/ID 14,
   which holds the NMOS arrays under half an array 2 unit gm.
3. It raises the unit current in steps of 5 % until the predicted code-31
   bandwidth is at least 25 MHz at every corner.
4. It derives the tails, the PMOS segments (``pfet_01v8`` at gm/ID 10, with L
   chosen among 0.5 to 4 um for the widest bandwidth within the gain error
   budget), the trim and the CMFB. It centres ``vcm`` in the headroom window
   at ``ss_cold`` and checks that every corner's window holds it.
5. It characterises the role switch devices in ngspice and sizes each input
   switch so that its pole with the Miller term lies above five times the
   code's bandwidth, capped at the 25 MHz target, and each diode switch for at
   most 0.7 dB of peaking at every code and corner.
6. It predicts the figures below and writes ``sizing.json`` and
   ``sizing_report.txt``.

The small-signal model is the half circuit with three nodes, the input gate
line behind its switch, the output, and the diode gate line behind its switch,
with the gate-drain capacitance bridging each switch. The drain rows carry each
array's drain transcapacitance ``cdg`` rather than its gate-drain capacitance,
since a saturated channel's drain charge follows the gate. At L = 2.5 um this
is about a third of the gate capacitance, and it takes damping from the diode
load. Every figure comes from the gm/ID tables at each corner, carried at the
nominal current density.

The figures in this note come from ``make size`` and ``make operating`` on
commit de8f596.

.. list-table:: Choice
   :header-rows: 1

   * - Item
     - Value
   * - Array finger
     - L = 2.5 um, w = 1.68 um, gm/ID 14 at ``tt``, the unit cells' current
   * - Slice side current
     - 2.384 uA
   * - Tail finger
     - L = 2.5 um, w = 0.56 um, gm/ID 6
   * - PMOS load segments
     - L = 2 um, 3.985 um a slice side
   * - CMFB and trim
     - 45.1 uA a pair, trim 45.1 uA a side, ``pfet_01v8_lvt`` at L = 1 um
   * - Role switch widths
     - input 124 um (array 1) and 24 um (array 2), diode 115 um (array 1) and
       18 um (array 2)
   * - ``vcm``
     - 1.268 V

.. list-table:: Predicted figures
   :header-rows: 1

   * - Corner
     - Span (dB)
     - Gain error (dB)
     - Peaking (dB)
     - Bandwidth at code 31 (MHz)
     - Supply (mA)
     - Conductance share
     - CM phase margin (deg)
   * - ``tt``
     - 43.52
     - 0.504
     - 0.22
     - 28.8
     - 1.298
     - 0.64
     - 76.9
   * - ``ss_cold``
     - 43.29
     - 0.542
     - 0.68
     - 32.2
     - 1.298
     - 0.84
     - 78.7
   * - ``ss_hot``
     - 42.97
     - 0.595
     - 0.17
     - 25.6
     - 1.298
     - 1.12
     - 78.4
   * - ``ff_cold``
     - 43.62
     - 0.489
     - 0.31
     - 34.0
     - 1.298
     - 0.56
     - 75.8
   * - ``ff_hot``
     - 43.58
     - 0.495
     - 0.06
     - 27.0
     - 1.298
     - 0.59
     - 75.2

The conductance share is the output conductance at code 31, with the NMOS
arrays, the PMOS segments and the trim, in array 2 unit gm. The phase margin is
the least at codes 0, 15, 16 and 31. The reference reports 21 dB a half and a
1.31 dB step, and the law gives 21.76 dB a half and a mean step of 1.43 dB.
These are compared and never gated.

.. list-table:: Headroom, drain margins above VDSAT
   :header-rows: 1

   * - Corner
     - Pair VGS (V)
     - Tail (mV)
     - Load (mV)
     - CMFB tail (mV)
     - Window (mV)
   * - ``tt``
     - 0.778
     - 216
     - 361
     - 218
     - 477
   * - ``ss_cold``
     - 0.830
     - 205
     - 200
     - 200
     - 300
   * - ``ss_hot``
     - 0.773
     - 176
     - 157
     - 176
     - 233
   * - ``ff_cold``
     - 0.792
     - 256
     - 568
     - 258
     - 724
   * - ``ff_hot``
     - 0.734
     - 232
     - 527
     - 238
     - 657

.. list-table:: Role switches
   :header-rows: 1

   * - Corner
     - ``pfet_01v8_lvt`` (kOhm um)
     - ``nfet_01v8_lvt`` (kOhm um)
     - Array 1 input (Ohm)
     - Array 1 diode (Ohm)
   * - ``tt``
     - 7.63
     - 112
     - 61.5
     - 66.3
   * - ``ss_cold``
     - 8.34
     - over 100,000
     - 67.2
     - 72.5
   * - ``ss_hot``
     - 9.16
     - 5,700
     - 73.8
     - 79.6
   * - ``ff_cold``
     - 6.03
     - 3.3
     - 48.6
     - 52.4
   * - ``ff_hot``
     - 7.28
     - 4.2
     - 58.7
     - 63.3

The nfet partner is off at ``ss_cold``, where the switches are sized, so the
tool leaves it out. The model adds 28 Ohm of gate line to every switch.

Simulated results
-----------------

``pennant operating`` runs the netlist of ``pga`` in ngspice. One run per
corner loops all 32 codes and prints the operating point of all 1,007 devices.
Every array, tail, load, trim, CMFB and bias device that conducts is
saturated at every code and corner, and every device conducts exactly at its
codes. ``build/pga/operating/op_devices.txt`` lists each judged device with
its region at every code and its least margin.

.. list-table:: Least drain margin above VDSAT, by role
   :header-rows: 1

   * - Corner
     - Array (mV)
     - Tail (mV)
     - Load (mV)
     - Trim (mV)
     - CMFB (mV)
     - Bias (mV)
   * - ``tt``
     - 658
     - 212
     - 274
     - 346
     - 231
     - 356
   * - ``ss_cold``
     - 723
     - 211
     - 145
     - 209
     - 216
     - 119
   * - ``ss_hot``
     - 626
     - 166
     - 80
     - 153
     - 178
     - 188
   * - ``ff_cold``
     - 698
     - 253
     - 492
     - 552
     - 273
     - 517
   * - ``ff_hot``
     - 600
     - 221
     - 427
     - 495
     - 203
     - 522

The same command runs the gain at 1 MHz at ``tt`` at every code and puts it
beside the prediction. Every code agrees within 0.03 dB, so no code passes the
0.3 dB mark of the comparison.

.. list-table:: Gain at 1 MHz at ``tt``
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Code 0
     - -22.24 dB
     - -22.25 dB
   * - Code 15
     - -0.55 dB
     - -0.58 dB
   * - Code 16
     - 0.25 dB
     - 0.22 dB
   * - Code 31
     - 21.28 dB
     - 21.30 dB
   * - Span
     - 43.52 dB
     - 43.55 dB
   * - Gain error
     - 0.504 dB
     - 0.491 dB
   * - Codes rising
     - 32
     - 32

These runs are on the schematic, and nothing here is extracted. The benches of
the specification and their figures on the schematic are in ``doc/pga.rst``.

Known deviations
----------------

The total output conductance at code 31 is 0.56 to 1.12 of an array 2 unit gm,
against the plan's half. The NMOS arrays alone hold 0.42, and the PMOS segments
add the rest, since the headroom leaves them no cascode. The sizing counts this
conductance in every predicted gain and holds the predicted gain error within
0.6 dB, which leaves 0.4 dB of the 1 dB row for mismatch, corners and
extraction. At ``ss_hot`` the prediction is 0.595 dB, so the budget is nearly
spent there.

The narrowest window is at ``ss_hot`` (233 mV), not at ``ss_cold`` (300 mV).
``vcm`` sits at the centre of the ``ss_cold`` window as the plan asks, 126 mV
above the bottom of the ``ss_hot`` window and 107 mV below its top.

The trim is one device a side, while the array current changes 1.93 times
with the code, so the CMFB pairs move 32 % of their current between codes and
the output common mode moves with them. ``pennant operating`` reads it from the
fixed PMOS segments, against ``vcm`` = 1.268 V. It sits 14 to 96 mV above
``vcm``, which leaves the PMOS segments 80 mV of margin at ``ss_hot``.

.. list-table:: Output common mode on the schematic
   :header-rows: 1

   * - Corner
     - Lowest (code 0)
     - Highest (code 16)
   * - ``tt``
     - 1.305 V
     - 1.354 V
   * - ``ss_cold``
     - 1.282 V
     - 1.327 V
   * - ``ss_hot``
     - 1.298 V
     - 1.349 V
   * - ``ff_cold``
     - 1.297 V
     - 1.342 V
   * - ``ff_hot``
     - 1.307 V
     - 1.364 V

A standard ``pfet_01v8`` pass switch cannot carry ``vbp``, which sits near
0.36 V at ``ss_cold``. The first schematic had one, and at ``ss_cold`` the
switched PMOS segment gates floated, the outputs fell to 0.1 V at code 31 and
``pennant operating`` listed 9,023 findings. The segment gates now pass through
an ``nfet_01v8``, and the tail-gate nets, which carry ``vbn`` near 0.9 V,
through an ``nfet_01v8_lvt``.

An off slice's source floats up under its gate. In one ngspice run of a slice
at ``ss_hot`` it settled at 1.0 V under a 1.26 V gate, so the model takes an
off device 0.35 V below threshold, where its gate capacitance is 16.6 fF a
slice side against 43 fF when it conducts.

The 28 Ohm of gate line comes from the design review of the slice matrix, and
the output and gate line wiring (300 fF and 200 fF) are estimates, until the
matrix is extracted.

The first ``ac`` bench run on the schematic, with the sizing of commit
e978a8d, peaked 2.1 dB at code 0 near 280 MHz and 1.1 dB at code 16, where
the model predicted 0.03 dB. The model had put the gate-drain capacitance in
the drain rows and so left out the drain transcapacitance. The tables now
record ``cdg``, the model carries it, and the sizing widened the diode
switches from 77 um and 16 um to 115 um and 18 um. The bandwidth screen then
held 25 MHz at the unit cells' current, so the slices are back to the unit
cells' 1.68 um finger.
