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
     - common-mode reference, 1.213 V from the sizing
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

``pennant size pga`` reads ``specs/pga.toml``, the wiring model
``specs/wiring.toml``, the mismatch calibration ``specs/mismatch.toml`` and
the limits of ``signoff/pga.limits.toml``, and carries out the six steps of the
plan.

1. It takes ``k`` by the span rule, the largest ``k`` whose span with half a
   unit gm of conductance stays at 43 dB or more, which gives ``k = 6`` and
   fingers of 22 and 6 (``pennant law``). After step 2 it runs the rule again
   at the conductance of the chosen finger.
2. It sizes the whole block at every finger length of the gm/ID tables from
   0.5 to 4 um, one length in each worker, and takes the length whose least
   margin against the rows is largest (the length study below).
3. At each length it takes the gm/ID with the least gate area per gm whose
   finger is at least the 1 um of the tables wide, then the unit current on a
   5 % grid that gives at least 25 MHz at code 31 at every corner with the
   wiring of the two matrices of the plan. The finger never narrows below
   1 um, which bounds the current from below.
4. It derives the tails, the PMOS segments (``pfet_01v8`` at gm/ID 10, L
   chosen among 2 to 4 um for the largest least margin, 85 % of the array
   current), the trim and the
   CMFB. It centres ``vcm`` in the headroom window at ``ss_cold``, whose upper
   bound is the lower of the main path's and the CMFB branch's, and checks
   that every corner's window holds it.
5. It characterises the role switch devices in ngspice and sizes each input
   switch so that its pole with the Miller term lies above five times the
   code's bandwidth, capped at the 25 MHz target, and each diode switch for at
   most 0.7 dB of peaking at every code and corner with the switch and gate
   line resistance raised 1.5 times (``loop_resistance_factor``), both with
   the modelled wiring and without it.
6. It predicts the figures below, checks that every device loads in the kit's
   model bins, and writes ``sizing.json`` and ``sizing_report.txt``.

The small-signal model is the half circuit with three nodes, the input gate
line behind its switch, the output, and the diode gate line behind its switch,
with the gate-drain capacitance bridging each switch. The drain rows carry each
array's drain transcapacitance ``cdg`` rather than its gate-drain capacitance,
since a saturated channel's drain charge follows the gate. The output and each
array's gate line carry the wiring that the model of ``doc/arrays.rst`` gives
for the geometry of the slices at the length under study. Every figure comes
from the gm/ID tables at each corner, carried at the nominal current density.

The figures in this note come from ``make size`` and ``make operating`` on
commit af5a22e, except where a section names another.

Length study
~~~~~~~~~~~~

Each row is the whole block sized at one finger length. The margin of a row is
its relative distance from the limit, and the least of the four rows below is
the figure of merit.

.. list-table:: Rows of the margin
   :header-rows: 1

   * - Row
     - Margin
   * - ``gain_error`` at every corner
     - (1 dB - predicted gain error at the worst corner) / 1 dB
   * - ``gain_error_mismatch``
     - (1 dB - gain error at ``tt`` - three sigma of the scaled spread) / 1 dB
   * - ``codes_monotonic_mismatch``
     - 1 - three sigma of the scaled step spread / least step at ``tt``
   * - ``bandwidth``
     - (code-31 bandwidth at the worst corner - 20 MHz) / 20 MHz

The mismatch spread comes from the 30 samples at ``tt`` of the L = 2.5 um
build of commit 89f1e7f, a gain-error sigma of 0.0086 dB and a step sigma of
0.027 dB. It is scaled by the square root of the ratio of gate areas of the
pair and of the tail, whichever is larger. Margins within 0.01 of the best are
a tie, which the lower supply current breaks.

.. list-table:: Length table of commit af5a22e
   :header-rows: 1

   * - L (um)
     - gm/ID
     - Finger w (um)
     - Load L (um)
     - Gain error, worst corner (dB)
     - Over mismatch (dB)
     - Step spread (dB)
     - BW31, worst corner (MHz)
     - Supply (mA)
     - Noise, ``ss_hot`` (nV/rtHz)
     - Slice (um2)
     - Matrices (um2)
     - Least margin
     - Outcome
   * - 0.5
     - 19.5
     - 1.16
     - 4
     - 0.580
     - 0.805
     - 0.621
     - 25.4
     - 1.017
     - 4.40
     - 34.7
     - 14,117
     - 0.195
     - no model bin for a tail or CMFB device
   * - 0.8
     - 17
     - 1.02
     - 3
     - 0.576
     - 0.728
     - 0.462
     - 25.5
     - 1.103
     - 4.29
     - 44.4
     - 17,677
     - 0.272
     - chosen, gain error mismatch binds
   * - 1.0
     - 16
     - 1.05
     - 2.5
     - 0.604
     - 0.739
     - 0.456
     - 26.0
     - 1.176
     - 4.12
     - 50.8
     - 20,199
     - 0.261
     - no model bin for a tail or CMFB device
   * - 1.5
     - 14
     - 1.05
     - 2
     - 0.620
     - 0.685
     - 0.363
     - 25.4
     - 1.339
     - 3.86
     - 67.6
     - 26,954
     - 0.269
     - bandwidth binds
   * - 2.0
     - 14
     - 1.70
     - 2
     - 0.620
     - 0.641
     - 0.282
     - 25.1
     - 1.669
     - 3.15
     - 91.9
     - 36,672
     - 0.254
     - bandwidth binds
   * - 2.5
     - 14
     - 3.02
     - 2
     - 0.606
     - 0.585
     - 0.186
     - 25.1
     - 2.400
     - 2.46
     - 131.6
     - 52,528
     - 0.257
     - over the supply budget
   * - 3.0
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - the whole supply budget reaches 24.4 MHz at ``ss_hot``
   * - 4.0
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - 
     - no gm/ID keeps 1.5 times 20 MHz at every corner

With the mismatch spread of the 0.8 um finger itself, the gain error over
mismatch binds at 0.5 to 1 um, where the finger sits at the 1 um floor with
more current than the bandwidth asks, and the bandwidth binds from 1.5 um up,
where the current search stops at the 25 MHz target. 0.8 um gives the largest
least margin, 0.272, against 0.269 at 1.5 um. The two lie within the tie of
0.01, which the lower supply current breaks, 1.103 mA against 1.339 mA.

The study has taken 1.5 um once. The wiring model refitted to the two drawn
matrices (commit 5976b3a) read the outputs about 20 % lower than the model of
the single matrix, which raised the bandwidth margin of every length, and
1.5 um led with 0.315 against 0.272 (commit ea17147). Sizing the diode
switches at 1.5 times the loop resistance (R15) then widened them and loaded
the outputs more, and the bandwidth of 1.5 um fell back to a margin of 0.269.
The rounds are in ``doc/arrays.rst``, section "Wiring against the model". The noise column is the thermal noise of the half circuit with a
channel factor of 2/3, without flicker noise. The slice and matrix areas are
those of the two matrices of the plan, without collectors.

A first pass of the study, with the spread calibrated at L = 2.5 um (sigma
0.0086 dB) and 1 um loads, also took 0.8 um. Its 30 samples then gave a
gain-error sigma of 0.062 dB at 0.8 um, against the 0.020 dB that the Pelgrom
scaling predicted, with one sample at 0.829 dB whose gain rose 1.13 dB at code
31. The calibration now comes from those samples (commit dd0c9e0). With 15 %
of the array current in the trim in place of 10 %, the 30 samples of commit
00495c8 spread the gain error from 0.460 to 0.592 dB (sigma 0.032 dB) and the
outlier is gone.

The span rule, run again at the chosen finger, sees 0.686 of a unit gm from
the NMOS arrays at ``ss_hot``. The rule keeps ``k = 6`` up to 1.095.

.. list-table:: Choice
   :header-rows: 1

   * - Item
     - Value
   * - Array finger
     - L = 0.8 um, w = 1.02 um, gm/ID 17 at ``tt``
   * - Tail finger
     - L = 0.8 um, w = 0.51 um, gm/ID 11
   * - PMOS load segments
     - L = 3 um, 4.740 um a slice side, 85 % of the array current
   * - CMFB and trim
     - 55.3 uA a pair, trim 55.3 uA a side, ``pfet_01v8_lvt`` at L = 1 um
   * - Role switch widths
     - input 35 um (array 1) and 8 um (array 2), diode 72 um (array 1) and 12 um (array 2)
   * - Wiring of the model, two matrices
     - 957 fF on each output, 1063 fF on the array 1 gate line and 332 fF on the array 2 gate line
   * - ``vcm``
     - 1.213 V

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
     - 43.30
     - 0.542
     - 0.00
     - 29.7
     - 1.103
     - 0.83
     - 71.1
   * - ``ss_cold``
     - 43.25
     - 0.549
     - 0.00
     - 32.7
     - 1.103
     - 0.87
     - 74.0
   * - ``ss_hot``
     - 43.09
     - 0.576
     - 0.00
     - 25.5
     - 1.103
     - 1.01
     - 73.2
   * - ``ff_cold``
     - 43.39
     - 0.528
     - 0.00
     - 35.6
     - 1.103
     - 0.75
     - 69.7
   * - ``ff_hot``
     - 43.31
     - 0.541
     - 0.00
     - 28.2
     - 1.103
     - 0.82
     - 68.6

The conductance share is the output conductance at code 31, with the NMOS
arrays, the PMOS segments and the trim, in array 2 unit gm. The peaking column
is the one with the modelled wiring. The phase margin is the least at codes 0,
15, 16 and 31. The reference reports 21 dB a half and a 1.31 dB step, and the
law gives 21.76 dB a half and a mean step of 1.43 dB. These are compared and
never gated.

.. list-table:: Headroom, drain margins above VDSAT, and the bounds on ``vcm``
   :header-rows: 1

   * - Corner
     - Pair VGS (V)
     - Tail (mV)
     - Load (mV)
     - CMFB pair (mV)
     - Low (V)
     - Main path high (V)
     - CMFB branch high (V)
     - Window (mV)
   * - ``tt``
     - 0.749
     - 310
     - 419
     - 700
     - 0.972
     - 1.582
     - 1.863
     - 610
   * - ``ss_cold``
     - 0.808
     - 275
     - 257
     - 396
     - 1.007
     - 1.420
     - 1.559
     - 413
   * - ``ss_hot``
     - 0.741
     - 289
     - 217
     - 500
     - 0.996
     - 1.380
     - 1.663
     - 384
   * - ``ff_cold``
     - 0.766
     - 325
     - 624
     - 894
     - 0.954
     - 1.787
     - 2.057
     - 833
   * - ``ff_hot``
     - 0.700
     - 340
     - 586
     - 999
     - 0.941
     - 1.743
     - 2.162
     - 801

.. list-table:: Role switches
   :header-rows: 1

   * - Corner
     - ``pfet_01v8_lvt`` (kOhm um)
     - ``nfet_01v8_lvt`` (kOhm um)
     - Array 1 input (Ohm)
     - Array 1 diode (Ohm)
   * - ``tt``
     - 8.43
     - 35.9
     - 240.9
     - 117.1
   * - ``ss_cold``
     - 9.61
     - over 100,000
     - 274.5
     - 133.4
   * - ``ss_hot``
     - 10.09
     - 1681.1
     - 288.2
     - 140.1
   * - ``ff_cold``
     - 6.69
     - 2.2
     - 191.1
     - 92.9
   * - ``ff_hot``
     - 7.90
     - 3.1
     - 225.6
     - 109.7

The nfet partner is off at ``ss_cold``, where the switches are sized, so the
tool leaves it out. The model adds 4.5 and 4.0 Ohm of gate line to the switches
of array 1 and array 2, 1.1 times the effective resistance that ``pennant
gateline`` gave for the extracted matrices at L = 1.5 um, rounded up.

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
     - 625
     - 282
     - 381
     - 420
     - 285
     - 481
   * - ``ss_cold``
     - 658
     - 210
     - 253
     - 288
     - 248
     - 223
   * - ``ss_hot``
     - 573
     - 231
     - 192
     - 230
     - 247
     - 332
   * - ``ff_cold``
     - 680
     - 315
     - 581
     - 619
     - 312
     - 619
   * - ``ff_hot``
     - 585
     - 332
     - 524
     - 562
     - 216
     - 535

The same command runs the gain at 1 MHz at ``tt`` at every code and puts it
beside the prediction. Every code agrees within 0.031 dB, so no code passes
the 0.3 dB mark of the comparison.

.. list-table:: Gain at 1 MHz at ``tt``
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - Code 0
     - -22.26 dB
     - -22.23 dB
   * - Code 15
     - -0.59 dB
     - -0.62 dB
   * - Code 16
     - 0.21 dB
     - 0.18 dB
   * - Code 31
     - 21.04 dB
     - 21.05 dB
   * - Span
     - 43.30 dB
     - 43.28 dB
   * - Gain error
     - 0.542 dB
     - 0.513 dB
   * - Codes rising
     - 32
     - 32

These runs are on the schematic, and nothing here is extracted. The benches of
the specification and their figures on the schematic are in ``doc/pga.rst``,
and the figures with the extracted slice matrices in ``doc/arrays.rst``.

Known deviations
----------------

The total output conductance at code 31 is 0.75 to 1.03 of an array 2 unit gm.
The NMOS arrays alone hold 0.69 at ``ss_hot``, and the PMOS segments and the
trim add the rest, since the headroom leaves them no cascode. The sizing counts
this conductance in every predicted gain.

The tail finger is 0.51 um wide, under the 1 um width at which the gm/ID tables
are swept. The rule of R16 holds only the array finger to the tables' width.
The operating point check and the benches run the drawn width, so the tails'
figures on the schematic are the kit's own, but the sizing's tail prediction
rests on a table of another width.

The study takes PMOS load lengths of 2 um and more. A trial with 1 um loads,
which the margins ranked first at L = 0.8 um, left the CMFB off at ``ff_cold``
and ``ff_hot`` at codes 17 to 31 (107 findings of ``pennant operating``), and,
with the PMOS bias diode drawn from the segments' finger, the tails of array 2
in triode at ``ss_cold`` (48 findings). The sizing predicts each load at the
drain voltage of its corner but does not model the mirror's error between the
diode's drain voltage and the segments', which a shorter load makes larger.
The bias mirrors are drawn from the fingers of the devices they copy, since
the kit's corner shift of the threshold follows the finger width.

The trim is one device a side, while the array current changes 1.93 times
with the code, so the CMFB pairs move 32 % of their current between codes and
the output common mode moves with them. ``pennant operating`` reads it from the
fixed PMOS segments, against ``vcm`` = 1.213 V.

.. list-table:: Output common mode on the schematic
   :header-rows: 1

   * - Corner
     - Lowest
     - Highest
   * - ``tt``
     - 1.181 V (code 31)
     - 1.256 V (code 16)
   * - ``ss_cold``
     - 1.140 V (code 31)
     - 1.227 V (code 16)
   * - ``ss_hot``
     - 1.154 V (code 31)
     - 1.247 V (code 16)
   * - ``ff_cold``
     - 1.198 V (code 31)
     - 1.258 V (code 16)
   * - ``ff_hot``
     - 1.202 V (code 31)
     - 1.276 V (code 16)

The diode switches are sized for the peaking budget both with the modelled
wiring and without it. With the switches sized for the wiring alone
(commit 12539b3), the schematic, which holds no wiring, peaked 2.16 dB at
``ss_cold`` in the ``ac`` bench, while the slice matrix extracted with
capacitance alone peaked 0.64 dB there.

A standard ``pfet_01v8`` pass switch cannot carry ``vbp``, which sits near
0.36 V at ``ss_cold``. The segment gates pass through an ``nfet_01v8``, and the
tail-gate nets, which carry ``vbn``, through an ``nfet_01v8_lvt``.

An off slice's source floats up under its gate. In one ngspice run of a slice
at ``ss_hot`` it settled at 1.0 V under a 1.26 V gate, so the model takes an
off device 0.35 V below threshold.
