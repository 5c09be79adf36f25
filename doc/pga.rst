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
Only the slice matrix of the arrays is drawn yet. Its first extracted figures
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
     - differential input, common mode at ``vcm``
   * - ``outp``, ``outn``
     - output
     - differential output, common mode held near ``vcm`` by the CMFB
   * - ``g4`` to ``g0``
     - input
     - gain word at CMOS levels, ``g4`` is the MSB
   * - ``vcm``
     - input
     - common-mode reference, 1.268 V from the sizing
   * - ``ibias``
     - input
     - 10 uA reference current sunk into the block

The testbenches drive ``vcm`` and ``ibias`` from ideal sources, which stand for
the bias generator of the chip. No ideal element is inside the block.

Normal operation
----------------

You set the gain with the 5-bit word. The gain rises with the word across all
32 codes, from -22.25 dB at code 0 to 21.30 dB at code 31 at ``tt``. Codes 0 to
15 are the lower half, where array 2 is the input, and codes 16 to 31 the upper
half, where array 1 is the input. The step is not uniform. It is smallest in the
middle of each half (0.80 dB) and largest at its ends (1.76 dB), and its mean is
1.405 dB at ``tt``.

.. list-table:: Gain at 1 MHz of selected codes, dB
   :header-rows: 1

   * - Code
     - ``tt``
     - ``ss_cold``
     - ``ss_hot``
     - ``ff_cold``
     - ``ff_hot``
   * - 0
     - -22.25
     - -22.26
     - -22.31
     - -22.24
     - -22.25
   * - 15
     - -0.58
     - -0.63
     - -0.80
     - -0.56
     - -0.57
   * - 16
     - 0.22
     - 0.17
     - -0.01
     - 0.25
     - 0.24
   * - 31
     - 21.30
     - 21.09
     - 20.64
     - 21.40
     - 21.36

The supply current follows the number of conducting units. At ``tt`` it is
0.710 mA at codes 15 and 16 and 1.269 mA at code 0, reference current
included, and it changes by about 37 uA a code in between.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/pga.toml`` in ``make pga`` at
commit 4ba86c3, on the schematic netlist. The sizing has since taken the
extracted gate-line resistance, which narrowed the array 1 role switches (see
``doc/arrays.rst``). In the ``signoff run`` of ``make pga`` on that sizing at
commit b8c5b37, the rows moved only here. Peaking rose from 0.171 dB to
0.193 dB at ``ss_cold``, the least code-31 bandwidth fell from 30.6 MHz to
30.0 MHz at ``ss_hot``, and the input noise at ``ss_hot`` rose from 4.81 to
4.87 nV/rtHz. The tables keep the figures of commit 4ba86c3. They are read from
``build/signoff/pga/spec/values.csv``. The predicted figures are those of
``pennant size pga`` in ``build/pga/sizing_report.txt`` of the same build. The
reference's figures are its measurements in Section V and Table I, on a 0.18 um
process at 1.5 V, and are printed for comparison only.

Since commit 45600fa, ``pennant views`` writes each multi-finger device as
copies of one finger, so that the schematic sees the corner threshold shift of
the extracted fingers (``doc/arrays.rst``, "Gain drop at ss_hot"). In
``signoff run signoff/pga.toml --only spec,rebuilt,lvs`` on that commit's
build, the rows moved at the ``ss`` and ``ff`` corners. The least span rose
from 42.95 to 43.06 dB at ``ss_hot``, the worst gain error over the corners
fell from 0.568 to 0.550 dB, and the gain spread fell from 0.765 to 0.631 dB.
The peaking at ``ss_cold``, at code 0 near 200 MHz, rose from 0.193 to
0.435 dB. The largest supply current fell from 1.294 mA at ``ff_cold`` to
1.283 mA at ``ff_hot``. The gain error over the 30 mismatch samples rose from
0.505 to 0.508 dB. The least code-31 bandwidth rose from 30.0 to 30.1 MHz
at ``ss_hot``, the common-mode overshoot fell from 0.379 to 0.374 %, and the
noise and IIP3 rows moved by less than 0.01 of their units. The tables below
keep the figures of commit 4ba86c3.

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
     - 43.55
     - 43.35
     - 42.95
     - 43.65
     - 43.61
     - 42.97 to 43.62
     - 42
   * - ``gain_error`` (dB)
     - at most 1.0
     - 0.491
     - 0.517
     - 0.568
     - 0.475
     - 0.481
     - 0.489 to 0.595
     - 0.54
   * - ``gain_spread`` (dB)
     - at most 2.0
     - 0.765
     -
     -
     -
     -
     - 0.71
     - 0.85 over 0 to 100 C
   * - ``peaking`` (dB)
     - at most 1.0
     - 0.003
     - 0.171
     - 0.005
     - 0.002
     - 0.004
     - 0.06 to 0.68
     - not stated
   * - ``bandwidth`` (MHz)
     - at least 20
     - 35.3
     - 38.5
     - 30.6
     - 42.5
     - 33.3
     - 25.6 to 34.0
     - 60
   * - ``supply_current`` (mA)
     - at most 2.0
     - 1.269
     - 1.246
     - 1.245
     - 1.294
     - 1.291
     - 1.298
     - 2.1
   * - ``cm_overshoot`` (%)
     - at most 20
     - 0.009
     - 0.379
     - 0.129
     - 0.002
     - 0.010
     - 0.0
     - not stated

``gain_spread`` is one figure across the five corners, the range of the gain of
code 31 from ``ss_hot`` (20.64 dB) to ``ff_cold`` (21.40 dB). The reference
gives no corner figure, and its nearest one is the gain deviation over 0 to
100 C. The predicted overshoot is that of a two-pole loop with the predicted
common-mode phase margin, 75.2 to 78.7 degrees, which is 0.0 % at every corner.
The largest peaking is at code 16 at ``ss_cold``, the code and corner that the
sizing predicts as the worst.

The rows ``codes_monotonic`` and ``gain_error`` also hold over 30 mismatch
samples at ``tt``, with fixed seeds. Every sample has 32 rising codes, and the
gain error of the samples runs from 0.468 to 0.505 dB.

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
     - 4.135
     - 3.504
     - 4.808
     - 3.387
     - 4.670
     - 4.14 at ``tt``, referred in closed form
     - met
   * - ``iip3_top`` (dBm)
     - at least -11.5
     - -20.05
     -
     -
     -
     -
     - none
     - missed by 8.5 dB
   * - ``iip3_bottom`` (dBm)
     - at least 14
     - 0.87
     -
     -
     -
     -
     - none
     - missed by 13.1 dB
   * - ``area`` (um2)
     - at most 78,000
     -
     -
     -
     -
     -
     - none
     - not measured, no layout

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
calculation or a second simulation.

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
     - agree at every corner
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

The common-mode step settles in two parts. The outputs reach half the step in
2.9 to 10.7 ns and 72 to 94 % of it 50 ns after the step, and the rest comes
over several hundred nanoseconds. The settled value is the mean of the last
20 % of the 2 us record, and the largest figure, 0.379 % at code 0 at
``ss_cold``, comes from that slow part still rising at the end of the record,
not from a ringing loop. A fast overshoot smaller than the slow part would not
show in the figure.

The bandwidth on the schematic is 19 to 25 % above the prediction, because the
sizing counts the output tracks of the layout, which the schematic does not
hold. The peaking is lower than predicted, since the sizing also adds 28 ohm
of gate-line routing to each diode-side switch.

The input noise at ``ss_hot`` is 4.81 nV/rtHz, 4 % under the stretch limit.

Not run yet
-----------

The block as a whole is not extracted. Every row after extraction waits for
the layout of the PMOS loads, CMFB, bias, decoder, role switches and top cell,
and so do the planted fault that halves one k unit of array 1, the mismatch
rows on the extracted block and the ``area`` row. ``signoff/pending`` lists
each of them.
