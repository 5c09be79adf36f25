PMOS load matrix
================

Design
------

``pga_loads`` holds the PMOS load segments of both arrays and their switches.
Each group of each array (the fixed units and the four bits) has one segment a
side, and a switched group's two segments share a gate net that its switch pair
sets to the bias ``vbp`` or pulls to ``vdd``. The schematic is the one the
sizing writes (``loads_cell`` of ``src/pennant/pga_cells.py``), so the cell
stays LVS-clean when the top cell joins it.

All segments are built from one load slice, ``pga_load_slice``, which holds
four pfet fingers of the segments' finger (w = 2.37 um, L = 3 um) on one gate,
drawn A A B B. Side A drains on ``outn`` and side B on ``outp``, so each slice
holds two fingers of each side of one group, and the 294 slices match the 294
slices of the NMOS arrays group for group. ``pennant layout`` draws the slice
device with Magic's sky130 generator, places and wires it with ``klayout.db``
(``src/pennant/layout_loads.py``), and labels every port on metal in the top
cell.

The figures of this note come from the build of commit 48937be.

Slice
-----

The slice is 14.21 um wide and 3.70 um tall (52.6 um2). From the bottom it
holds a contacted n-tap strip on ``vdd``, which abuts into a rail along the
row, and the device with its gate contacts up. As in the NMOS slice, the tap
diffusion stops 0.135 um short of each side, inside the n-implant. Each drain
strip has a met3 output column right over it, so no drain bar runs along the
row. A met1 stub runs from the gate contact bar down over the first finger
gap, and the matrix sets a via where it crosses the slice's gate line. A met4
strap on ``vdd`` runs up the slice centre.

.. list-table::
   :header-rows: 1

   * - Port
     - Joins
     - Metal in the slice
   * - ``outn``, ``outp``
     - drains of sides A and B, each on a met3 column over its drain strip
     - met3
   * - ``g``
     - gates of all four fingers, by the contact bar and the stub
     - met1
   * - ``vdd``
     - sources, the n-tap strip and the well
     - met4

A dummy slice ties its drains, gate and sources to the tap rail.

Matrix
------

``doc/loads_placement.rst`` gives the placement, which ``pennant layout``
writes and signoff compares with the committed copy. The interior is 9 columns
by 33 rows with a ring of dummy slices, 156.3 um by 129.5 um with the ring. Each
group is point-symmetric about the matrix centre. The groups fill the middle row
and then the row pairs outward, smallest group first, and a row interleaves the
few groups it holds. Each row therefore carries at most three gate lines on
met2, one level each, in place of the nine gate nets of all groups, and the
slice is no taller than its device. The three levels sit under the output
columns, so every row adds at most three crossings to each column.

The worst centroid offset is that of the array 1 bit 0 group, 0.091 pitches
(1.29 um), because its eleventh slice sits beside the centre site, which the
array 2 bit 0 group takes. The banding spreads the groups unevenly, and the mean
squared radius of a group ranges from 0.21 to 1.56 times that of all slices. A
linear gradient cancels in every group, while a curved one moves the groups'
currents apart, which the common-mode loop trims.

The output buses run on met3 over the ring rows and leave the matrix on its
right side. The ``outn`` bus lies 1.0 um over the bottom edge of the bottom ring
row, and the ``outp`` bus 1.0 um under the top edge of the top one, both 1.8 um
wide, mirrored about the middle row. Every other column of sites swaps its two
drains between the outputs, so that each output takes the left drain of half the
slices. A ring of met4 on ``vdd`` at the outer edges of the ring rows joins the
slice straps.

The gate lines of each row end on met1 collectors left of the matrix, one for
each gate net, which run down to the switch block under the matrix. The block
holds the eight nfet pass switches over a p-tap strip on ``vss`` and the eight
pfet pull-ups in a well of their own over an n-tap strip, which a met4 strap ties
to the matrix's ``vdd`` ring. One n-well covers the matrix and reaches 1 um past
its ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Where
   * - ``outp``, ``outn``
     - met3
     - buses over the top and bottom ring rows, right side
   * - ``vbp``
     - met2
     - channel line of the switch block
   * - ``a0`` to ``a3``, ``ab0`` to ``ab3``
     - met2
     - gate lines of the switch block
   * - ``vdd``
     - met4
     - ring row bus at the top edge
   * - ``vss``
     - met1
     - p-tap strip of the pass switches

Sign-off
--------

``signoff run`` passes DRC (the kit's KLayout deck and Magic's full rules),
LVS and extraction on ``pga_loads`` as a ``[[cell]]`` of ``signoff/pga.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cell outline with the switch block
     - 166.5 um x 147.3 um
   * - Area (``pga_loads.area_um2``)
     - 24,519 um2
   * - Drawn devices
     - 1,176 load fingers in 294 slices, 364 dummy fingers in 91 dummy
       slices, 8 nfet and 8 pfet switches
   * - Devices after LVS merges parallel fingers
     - 36
   * - Wiring (``pga_loads.wiring_fF``)
     - 5,625 fF

The capacitance-only extraction puts 447.5 fF of wiring on ``outp`` and
448.7 fF on ``outn`` (``pennant extracted --caps`` with ``--pair outp:outn
--pair outn:outp``). Of each, 148.5 fF lies to ``vdd``, 12.3 fF between the two
outputs, about 8 fF to ``vss`` and the rest to the gate nets, which are AC
ground. A single slice, flattened and extracted alone by Magic, gives 1.25 fF on
``outp`` and 1.26 fF on ``outn``, so the 294 slices carry about 370 fF of each
output's figure and the gate lines, column ends and buses of the matrix the
rest. Of the slice's 0.69 fF from ``outp`` to the gate, 0.42 fF remains with the
met3 columns removed, so the drain strips beside the gates carry most of the
output's wiring.

With the loads
--------------

``pennant extracted`` ran the ac deck at the five corners with the arrays
extracted with capacitance alone in place of their schematic (as in
``doc/arrays.rst``) and with the loads extracted with capacitance alone on top
of that (commit 48937be, two runs at once, one thread each).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code-31 bandwidth, arrays extracted
     - With the loads extracted too
     - Run time with the loads
   * - tt
     - 29.42 MHz
     - 26.17 MHz
     - 172 s
   * - ss_cold
     - 32.24 MHz
     - 28.78 MHz
     - 215 s
   * - ss_hot
     - 25.78 MHz
     - 23.03 MHz
     - 142 s
   * - ff_cold
     - 35.34 MHz
     - 31.33 MHz
     - 312 s
   * - ff_hot
     - 28.27 MHz
     - 25.07 MHz
     - 183 s

The loads take about 11 % of the bandwidth at every corner. Span and gain
error move by at most 0.002 dB.

With the loads and the CMFB
---------------------------

``make extracted-c`` runs the ac deck at the five corners on the schematic and
with the arrays, the loads and the CMFB each replaced by its extraction with
capacitance alone, the rest from the schematic. The figures below come from the
build of commit eff22ff, with the bias branch at 80 uA
(``doc/loads_bias_study.rst``), four runs at once on one thread each, in
``build/extracted_c/ac/report.md``. The common mode is (v(outp) + v(outn)) / 2
at the operating point of the code, with ``vcm`` at 1.213 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code-31 bandwidth, schematic / extracted
     - Gain error
     - Span
     - Common mode at codes 0, 15, 16, 31, schematic / extracted
   * - tt
     - 45.62 / 25.66 MHz
     - 0.513 / 0.514 dB
     - 43.278 / 43.271 dB
     - 1.1838, 1.2552, 1.2553, 1.1801 / 1.1813, 1.2539, 1.2539, 1.1773 V
   * - ss_cold
     - 48.79 / 28.22 MHz
     - 0.496 / 0.495 dB
     - 43.233 / 43.228 dB
     - 1.1501, 1.2266, 1.2267, 1.1388 / 1.1476, 1.2254, 1.2255, 1.1355 V
   * - ss_hot
     - 39.22 / 22.58 MHz
     - 0.533 / 0.533 dB
     - 43.097 / 43.090 dB
     - 1.1616, 1.2465, 1.2466, 1.1535 / 1.1594, 1.2454, 1.2455, 1.1510 V
   * - ff_cold
     - 55.40 / 30.69 MHz
     - 0.497 / 0.497 dB
     - 43.377 / 43.372 dB
     - 1.1985, 1.2571, 1.2572, 1.1970 / 1.1957, 1.2554, 1.2554, 1.1939 V
   * - ff_hot
     - 44.46 / 24.54 MHz
     - 0.516 / 0.517 dB
     - 43.303 / 43.295 dB
     - 1.2043, 1.2766, 1.2767, 1.2034 / 1.2017, 1.2749, 1.2750, 1.2005 V

The three extractions leave 2.6 MHz over the 20 MHz of the bandwidth row at
ss_hot, where the arrays alone left 5.8 MHz. Span and gain error move by at most
0.008 dB, and every code rises at every corner. The extracted common mode lies
at most 4.8 mV under the schematic's at any code. Extracted, it sits 11 mV
(ff_hot) to 78 mV (ss_cold) under ``vcm`` at codes 0 and 31 and 12 to 62 mV over
it at codes 15 and 16, since the trim moves only with the common-mode error that
the sense pairs see. An extracted
run took 152 to 252 s, against 35 to 42 s on the schematic.

The capacitance that each cell's wiring puts on the outputs, from ``pennant
extracted --caps`` on the same extractions, is in fF:

.. list-table::
   :header-rows: 1

   * - Cell
     - ``outp``
     - ``outn``
   * - ``pga_arrays``
     - 788
     - 792
   * - ``pga_loads``
     - 447.5
     - 448.7
   * - ``pga_cmfb``
     - 54.0
     - 55.5

Common-mode step
----------------

``studies/cmstep_extracted.py`` runs the ``cmstep`` deck at the three corners
where the schematic overshoots, on the schematic and on the netlist of the
section above, one thread a run, and ``make cmstep-extracted`` runs it after
``make extracted-c``. It ran outside CI on the build of commit d18f518, and the
schematic's runs reproduce the figures of ``signoff run`` to the fourth digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Overshoot, schematic
     - Overshoot, extracted
     - Predicted by the two-pole model
   * - tt
     - 9.20 % (code 16)
     - 3.73 % (code 0)
     - 0.9 %
   * - ff_cold
     - 12.96 % (code 16)
     - 5.29 % (code 0)
     - 1.6 %
   * - ff_hot
     - 17.50 % (code 16)
     - 4.36 % (code 0)
     - 2.2 %

With the three cells extracted the overshoot falls to between a quarter and
two fifths of the schematic's. The likely cause is that their wiring slows the
output pole of the common-mode loop and leaves more margin to the poles inside
the CMFB, which no loop analysis has checked yet. The model counts the arrays' wiring and so lies
closer to the extracted figure, but it still predicts 2 to 4 points less.

Matching of the loads
---------------------

``make commonmode-extracted`` runs the operating point at codes 0, 15, 16 and
31 at tt for 30 mismatch samples with the seeds 1 to 30, under the header of
signoff's samples, on the netlist of the section above. It reports the output
common mode and the trim current of each side against the trim range of the
sizing, 27.67 to 83.02 uA. The figures come from the build of commit eff22ff,
five runs at once, in ``build/extracted_c/commonmode/report.md``.

.. list-table::
   :header-rows: 1

   * - Code
     - Common mode nominal, mean, sigma
     - Trim of ``outp`` nominal, mean, sigma
     - Trim of ``outp`` least to greatest
     - Trim of ``outn`` least to greatest
   * - 0
     - 1.1813 V, 1.1775 V, 10.9 mV
     - 67.63, 69.45, 5.32 uA
     - 58.93 to 82.47 uA
     - 59.12 to 83.27 uA
   * - 15
     - 1.2539 V, 1.2523 V, 6.1 mV
     - 36.91, 37.77, 2.74 uA
     - 33.22 to 43.48 uA
     - 33.10 to 43.53 uA
   * - 16
     - 1.2539 V, 1.2524 V, 6.1 mV
     - 36.89, 37.74, 2.74 uA
     - 33.19 to 43.46 uA
     - 33.08 to 43.51 uA
   * - 31
     - 1.1773 V, 1.1728 V, 12.6 mV
     - 69.29, 71.34, 5.89 uA
     - 59.50 to 85.98 uA
     - 59.68 to 86.82 uA

One sample leaves the trim range, and it is a listed miss. Sample 20 needs
83.27 uA on ``outn`` at code 0, and 85.98 uA on ``outp`` and 86.82 uA on
``outn`` at code 31, up to 3.80 uA over the top of the range. With the bias
branch at 10 uA, the schematic alone took the trim out of its range in 11 of
the 30 samples (``doc/loads_bias_study.rst``). The codes' own needs span 37 to
69 uA about a centre of 53 uA, under the sizing's 55.35 uA, and the samples'
mean lies 2 uA over the nominal. The top of the range therefore lies only 2.0
sigma over the samples' mean at code 31, while the bottom lies 3.7 sigma under
it at codes 15 and 16.
