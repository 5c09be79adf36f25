PGA datasheet, first draft
==========================

Design
------

``pga`` is the 5-bit all-NMOS reconfigurable programmable gain amplifier of
"A Binary-Weighted Switching and Reconfiguration-Based Programmable Gain
Amplifier" (Section IV), drawn on sky130 for a 1.8 V supply and 0.5 pF across
its outputs. Two arrays of NMOS differential pairs share the outputs. One array
is the input transconductor and the other the diode-connected load, so the gain
is the ratio of their transconductances. The four LSBs switch binary-weighted
groups of both arrays in opposite sense, and ``g4`` swaps the roles of the
arrays. PMOS load segments switch with the array groups, and a CMFB with a trim
pair holds the output common mode near ``vcm``. The sizing is in
``doc/pga_sizing.rst``.

Every figure in this draft is from the schematic netlist ``netlist/pga.spice``.
Only the two slice matrices of the arrays are drawn yet. Their extracted figures
are in ``doc/arrays.rst``, and the datasheet of the extracted block replaces
these tables when the rest of the layout is drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V nominal, 1.62 V to 1.98 V
   * - ``inp``, ``inn``
     - input
     - differential input, common mode at ``vcm``, driven from a
       low-impedance source
   * - ``outp``, ``outn``
     - output
     - differential output, common mode held near ``vcm`` by the CMFB
   * - ``g4`` to ``g0``
     - input
     - gain word at CMOS levels, ``g4`` is the MSB
   * - ``vcm``
     - input
     - common-mode reference, 1.213 V from the sizing
   * - ``ibias``
     - input
     - 10 uA reference current sunk into the block

The testbenches drive ``inp``, ``inn``, ``vcm`` and ``ibias`` from ideal
sources, which stand for the driver and the bias generator of the chip. The
inputs load their driver with the gate capacitance of the input array through
the role switches, so a source resistance lowers the code-31 bandwidth, and the
bandwidth figures hold only for a low-impedance driver. No ideal element is
inside the block.

Normal operation
----------------

You set the gain with the 5-bit word. The gain rises with the word across all
32 codes, from -22.23 dB at code 0 to 21.04 dB at code 31 at ``tt``. Codes 0 to
15 are the lower half, where array 2 is the input, and codes 16 to 31 the upper
half, where array 1 is the input. The step is not uniform. It is smallest
between the halves, from code 15 to code 16 (0.80 dB), and inside each half it
is largest at the ends (1.76 dB) and smallest in the middle. Its mean is
1.396 dB at ``tt``.

A change of the gain word moves the output common mode until the gates of the
newly switched PMOS load segments settle at ``vbp``. This settling is not
characterised, so change the gain word while no signal passes.

.. list-table:: Gain at 1 MHz of selected codes, dB
   :header-rows: 1

   * - Code
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
   * - 0
     - -22.23
     - -22.17
     - -22.23
     - -22.23
     - -22.25
   * - 15
     - -0.62
     - -0.62
     - -0.67
     - -0.62
     - -0.63
   * - 16
     - 0.18
     - 0.18
     - 0.13
     - 0.18
     - 0.17
   * - 31
     - 21.04
     - 21.05
     - 20.86
     - 21.14
     - 21.04

The supply current follows the number of conducting units. At ``tt`` it is
0.689 mA at codes 15 and 16 and 1.144 mA at code 31, reference current
included, and it changes by about 30 uA a code in between. The bias branch of
the load segments carries 80 uA of it (``doc/loads_bias_study.rst``).

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/pga.toml`` at
commit f0f19ea, whose netlists are those of commit eff22ff, on the schematic netlist, at the finger of L = 0.8 um that the
length study of ``doc/pga_sizing.rst`` took. They are read from
``build/signoff/pga/spec/values.csv``. The predicted figures are those of
``pennant size pga`` in ``build/pga/sizing_report.txt`` of the same build,
which count the wiring of the two matrices of the plan, so the predicted
bandwidth lies under the schematic's, which holds no wiring. The reference's
figures are its measurements in Section V and Table I, on a 0.18 um process at
1.5 V, and are printed for comparison only. The figures of the first finger,
L = 2.5 um, are in this page's history at commit 89f1e7f.

.. list-table:: Binding rows at each corner
   :header-rows: 1

   * - Row
     - Limit
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - Predicted
     - Reference
   * - ``codes_monotonic`` (codes)
     - at least 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - not stated
   * - ``span`` (dB)
     - at least 36
     - 43.28
     - 43.23
     - 43.10
     - 43.38
     - 43.30
     - 43.09 to 43.39
     - 42
   * - ``gain_error`` (dB)
     - at most 1.0
     - 0.513
     - 0.496
     - 0.533
     - 0.497
     - 0.516
     - 0.528 to 0.576
     - 0.54
   * - ``gain_spread`` (dB)
     - at most 2.0
     - 0.273
     -
     -
     -
     -
     - 0.33
     - 0.85 over 0 to 100 C
   * - ``peaking`` (dB)
     - at most 1.0
     - 0.002
     - 0.002
     - 0.003
     - 0.001
     - 0.002
     - 0.00
     - not stated
   * - ``bandwidth`` (MHz)
     - at least 20
     - 45.6
     - 48.8
     - 39.2
     - 55.4
     - 44.5
     - 25.5 to 35.6 with wiring
     - 60
   * - ``supply_current`` (mA)
     - at most 2.0
     - 1.144
     - 1.117
     - 1.138
     - 1.147
     - 1.164
     - 1.173
     - 2.1
   * - ``cm_overshoot`` (%)
     - at most 20
     - 9.201
     - 0.000
     - 0.000
     - 12.960
     - 17.496
     - 0.1 to 2.2
     - not stated

``gain_spread`` is one figure across the five corners, the widest range of a
code's gain over them. The reference gives no corner figure, and its nearest
one is the gain deviation over 0 to 100 C. The predicted overshoot is that of
a two-pole loop with the predicted common-mode phase margin, 68.6 to 74.0
degrees. The bench gives 9.2 % at ``tt``, 13.0 % at ``ff_cold`` and 17.5 % at
``ff_hot``, under the 20 % row but far above the prediction. With the bias
branch at 10 uA (commit af5a22e) it gave 7.8, 11.4 and 15.7 %. At commit
00495c8, with 2.5 um loads and narrower diode switches, it gave 11.5, 13.9 and
18.4 %. Which of the two changes lowered it is not traced. At the first
finger, L = 2.5 um, it gave at most 0.38 %. The model of the common-mode loop
misses a part of the loop at the shorter finger, and the cause is not traced
(``tests/flow/test_cmstep_prediction.py`` lists the three corners as misses).

The rows ``codes_monotonic`` and ``gain_error`` also hold over 30 mismatch
samples at ``tt``, with fixed seeds. Every sample has 32 rising codes, and the
gain error of the samples runs from 0.476 to 0.597 dB.

.. list-table:: Stretch rows, compared with the reference
   :header-rows: 1

   * - Row
     - Limit
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
     - Second method
     - State
   * - ``input_noise`` (nV/rtHz)
     - at most 5.0
     - 5.735
     - 5.221
     - 6.429
     - 4.967
     - 6.120
     - 4.29 at ``ss_hot``, thermal noise of the sizing's half circuit
     - missed by 1.43 nV/rtHz
   * - ``iip3_top`` (dBm)
     - at least -11.5
     - -22.00
     -
     -
     -
     -
     - none
     - missed by 10.5 dB
   * - ``iip3_bottom`` (dBm)
     - at least 14
     - -1.36
     -
     -
     -
     -
     - none
     - missed by 15.4 dB
   * - ``area`` (um2)
     - at most 78,000
     -
     -
     -
     -
     -
     - none
     - not measured, no layout of the block

The 5 nV/rtHz row is the reference's noise figure of 15 dB at 21 dB gain,
referred to a 50 ohm source. The IIP3 rows are judged at ``tt`` alone, as the
specification asks.

Benches
-------

Each bench is an ngspice deck in ``benches/``, emitted by ``pennant benches``
and measured by ``pennant measure``. All 32 or all four codes run inside one
ngspice run on one thread. The times are of one run at ``tt`` on the schematic,
each started alone by ``signoff sim signoff/pga.toml BENCH --corner tt
--schematic --samples 0`` on an otherwise idle machine, and they include the
set-up of ``signoff``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Time of one run
   * - ``ac``
     - op and an AC sweep from 100 kHz to 1 GHz at 20 points a decade at each
       of the 32 codes, gain at 1 MHz, bandwidth 3 dB below it
     - 14.3 s
   * - ``spread``
     - the ``ac`` deck at the five corners under its own model headers, one
       after the other
     - 79.6 s
   * - ``cmstep``
     - a 2 uA step into both outputs at codes 0, 15, 16 and 31, 2 us after it,
       settled value the mean of the last 20 %
     - 68.4 s
   * - ``noise``
     - ngspice ``noise`` at code 31 from the differential input to the
       differential output, read at 1 MHz
     - 2.9 s
   * - ``iip3``
     - two tones at 1 and 1.2 MHz, 1 mV at code 31 and 10 mV at code 0, FFT of
       the output, intercept from the tone and the 0.8 MHz product
     - 40.4 s

The ``ac`` run stays under the 20 s that the plan allows for one run on one
thread. ``signoff run`` still starts the ``no_corners`` spread command once for
each of the five corners, so it makes 25 ``ac`` runs where the plan counts
five, and each start gives the same figure. The plan asks for that time on the netlist extracted with resistance,
which does not exist yet.

Second methods
--------------

Each kind of figure that the project computes is compared once with a hand
calculation or a second simulation. The results column keeps the figures of
commit 4ba86c3 at L = 2.5 um where no commit is named. At commit af5a22e the
flow tests that carry these comparisons pass, except the overshoot at ``tt``,
``ff_cold`` and ``ff_hot``, which stays as a listed miss.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Result
   * - gain error of the law
     - the ideal law table in closed form, 0.370 dB for ``k = 6`` and
       ``beta = 22/6`` (``tests/test_law.py``)
     - equal within 0.0005 dB
   * - code-31 bandwidth
     - gm of the diode array over the output capacitance from the operating
       point at ``tt`` (``tests/flow/test_ac_second_methods.py``)
     - 30.8 MHz in closed form against 35.3 MHz, within the test's 25 %
   * - supply current
     - sum of the currents of the branches fed from ``vdd`` and the reference,
       at code 31 at ``tt``
     - 1.2666 mA against 1.2667 mA
   * - spread gains
     - all 32 gains of each corner of the spread command against the ``ac``
       bench at the same corner
     - equal within 5e-8 dB at all five corners
   * - overshoot
     - the predicted common-mode phase margin, through the step response of a
       two-pole loop (``tests/flow/test_cmstep_prediction.py``)
     - agree at every corner at L = 2.5 um. At L = 0.8 um the bench gives
       7.8 to 15.7 % at ``tt``, ``ff_cold`` and ``ff_hot`` against at most
       2.2 % predicted (commit af5a22e), a listed miss
   * - mismatch spread of the length study
     - the 30 samples of ``signoff run`` at the drawn finger
     - scaled from L = 2.5 um, 0.020 dB of sigma predicted against 0.062 dB
       simulated at L = 0.8 um (commit dd0c9e0), a miss. The calibration now
       comes from the drawn finger (``doc/pga_sizing.rst``)
   * - thermal input noise of the length study
     - the ``noise`` bench at ``ss_hot``
     - 4.29 nV/rtHz predicted against 6.43 nV/rtHz at L = 0.8 um, 33 % under,
       since the estimate leaves out flicker noise, a miss
   * - threshold gradient between the matrices
     - a 1 mV shift on every slice of one array in ngspice at ``tt``, against
       the hand value from gm/ID (``tests/flow/test_gradient.py``)
     - ``beta`` within 4 % for either array and the gain error within 4 % for
       array 1 (commit af5a22e). The gain error with array 2 shifted parts in
       sign (+0.0023 dB simulated against -0.0118 dB), a listed miss
   * - effective gate-line resistance
     - the hand value of the drawn lines from the arrangement file
       (``tests/flow/test_gateline.py``)
     - 1.00 to 1.02 of the extracted value on all four lines (commit af5a22e)
   * - IIP3
     - records of a known cubic, ``y = a x + b x^3``, of both signs, at both
       codes (``tests/test_measure_iip3.py``)
     - the textbook intercept
   * - input noise
     - drain noise of the input slices, the diode slices, the PMOS segments
       and the role switches, each simulated alone at its bias at ``tt`` and
       referred to the input in closed form (``tests/test_measure_noise.py``)
     - 4.14 nV/rtHz against 4.135, within the test's 3 %

The closed-form bandwidth is 13 % under the bench. It takes the whole gate
capacitance of every gate on the output and on the diode line, and it leaves
out the switch and line poles.

Known deviations
----------------

The IIP3 stretch rows miss the reference by 8.5 dB at code 31 and by 13.1 dB at
code 0. The reference gives its figures at 50 MHz in a 0.18 um process at
1.5 V, and this block has 0.3 V of PMOS headroom and no source degeneration. No
attempt to raise the IIP3 has been made yet.

The common-mode step settles in two parts, a fast one and a slow rise over
several hundred nanoseconds that follows the bias lines. The settled value is
the mean of the last 20 % of the 2 us record. At L = 2.5 um the largest
figure, 0.379 % at code 0 at ``ss_cold``, came from that slow part still rising
at the end of the record.

The bandwidth on the schematic is far above the prediction, because the
sizing counts the wiring of the two matrices, which the schematic does not
hold. ``doc/arrays.rst`` gives the bandwidth with the extracted matrices
beside the prediction, which lies within 1.6 % of it at every corner.

The input noise at ``ss_hot`` is 6.43 nV/rtHz at L = 0.8 um, above the 5.0
nV/rtHz stretch limit, where the first finger of L = 2.5 um gave 4.87. The
shorter finger carries 15 % less current and more flicker noise.

The common-mode step overshoots up to 17.5 % at ``ff_hot``, under the 20 %
row with a margin of 2.5 % of the step. With the bias branch at 10 uA it
overshot up to 15.7 %.

Not run yet
-----------

The block as a whole is not extracted. Every row after extraction waits for
the layout of the decoder, role switches and top cell, and so do the planted fault that halves one k unit of array 1, the mismatch
rows on the extracted block and the ``area`` row. ``signoff/pending`` lists
each of them.
