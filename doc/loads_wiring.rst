Wiring model of the load matrix and the CMFB
============================================

Design
------

``src/pennant/wiring_loads.py`` gives the wiring capacitance that the PMOS load
matrix ``pga_loads`` puts on ``outp`` and ``outn`` from the geometry of the
matrix, so that the sizing can count it at a load finger that has not been
drawn. It sits beside the model of the slice matrices (``doc/arrays.rst``,
section "Wiring model") and works the same way. For each output it gives a
ground part, which holds everything but the other output, and the part to the
other output. The half-circuit value counts the second part twice, since the
two outputs move in opposite sense. Every gate net of the load matrix is AC
ground, so its share counts in the ground part.

The CMFB is drawn once, so the model carries its wiring on the outputs as one
figure for each output, taken from the extraction of ``pga_cmfb``.

The coefficients are the load block at the end of ``specs/wiring.toml``, which
``pennant wiring loads fit`` writes and ``pennant wiring fit`` carries over
when it rewrites the arrays' part. ``make wiring-loads`` draws, extracts and
fits everything in about a minute and a half, and in eight minutes when it must
size and draw the block again first. The figures of this note come from the build of commit
f0f19ea, which ``make wiring-loads`` extracted with capacitance alone and
fitted with the code of commit 531f232.

Terms
-----

Each active slice adds its own wiring, which the extraction of the slice alone
(``pga_load_slice``) gives. The matrix adds the gate lines that run under the
output columns, the runs of the columns beyond their slices and the bus over the
ring row. Every other column swaps the two drains, so an output takes the first
(left) drain in about half the slices and the second drain in the rest, and the
model counts the slices of each kind.

The sidewall rule of the kit gives the part between the outputs. The two
columns of a slice lie two finger pitches apart, 6.18 um edge to edge at
L = 3 um, and each column faces a column of its own net across the slice
boundary, so only the columns of one slice couple. At L = 4 um they lie 8.18 um
apart, past the 8 um halo of the extraction, and the two outputs couple only
where the columns end.

.. list-table:: Terms at the drawn finger (L = 3 um, w = 2.37 um), from ``specs/wiring.toml``
   :header-rows: 1

   * - Term
     - Counted per
     - Value
     - Per um of length / width
     - From
   * - output on the first drain to its slice's gate
     - active slice
     - 0.736 fF
     - 0.055 / 0.266 fF
     - ``pga_load_slice``
   * - output on the second drain to its slice's gate
     - active slice
     - 0.687 fF
     - 0.076 / 0.244 fF
     - ``pga_load_slice``
   * - output on the first drain to ``vdd`` and the substrate
     - active slice
     - 0.476 fF
     - -0.018 / 0.133 fF
     - ``pga_load_slice``
   * - output on the second drain to ``vdd`` and the substrate
     - active slice
     - 0.512 fF
     - -0.029 / 0.147 fF
     - ``pga_load_slice``
   * - output column over a gate line
     - gate line of a row and inner column
     - 0.155 fF
     - -0.002 / 0.008 fF
     - matrix
   * - output column to ``vdd`` and ``vss``, beyond its slices
     - um of column
     - -0.002 fF
     - 0.012 / -0.001 fF
     - matrix
   * - outputs at the column ends
     - inner column
     - 0.005 fF
     - 0.033 / -0.033 fF
     - matrix
   * - facing columns, per um over (separation + 0.4 um)
     - um of run
     - 0.074 fF um
     -
     - kit
   * - bus over the ring row, 1.8 um wide
     - um of bus
     - 0.104 fF
     -
     - kit

At the drawn matrix the slices give 354 fF of each output's 435 fF ground
part, the gate lines 68 fF and the bus 15 fF. The column term corrects the
slice alone, whose column ends couple to the substrate outside its well where
the matrix runs the columns on. It may be negative, and so may the term at the
column ends, while every other fitted term must stay positive at the finger
the model is asked for.

Fit
---

``pennant wiring loads fit`` fits each term to the drawn matrix and to five
trial matrices that ``pennant wiring loads trial`` draws with every load segment
at another finger: L = 2.0, 2.5 and 4.0 um at w = 2.37 um, and w = 2.2 and
2.5 um at L = 3 um. Each sample gives the slice terms from its own slice, the
gate line term from the sum over the gate nets and the column term from the
rest, after the bus. Each term is then the least-squares plane in L and w
through the samples. The trials keep the slice count, and the banded placement
gives 9 x 45 sites with the ring at L = 4 um and 11 x 35 sites at the others.

.. list-table:: Model against each extraction of the fit, half circuit (``make wiring-loads`` at commit f0f19ea)
   :header-rows: 1

   * - Load finger
     - Slice
     - ``outp``, extracted / model
     - ``outn``, extracted / model
   * - L = 3 um, w = 2.37 um (drawn)
     - 14.21 x 3.70 um
     - 459.9 / 459.8 fF (0.0 %)
     - 461.0 / 460.3 fF (-0.2 %)
   * - L = 2 um, w = 2.37 um
     - 10.21 x 3.70 um
     - 449.7 / 441.3 fF (-1.9 %)
     - 451.1 / 442.0 fF (-2.0 %)
   * - L = 2.5 um, w = 2.37 um
     - 12.21 x 3.70 um
     - 453.8 / 449.6 fF (-0.9 %)
     - 455.0 / 450.2 fF (-1.1 %)
   * - L = 4 um, w = 2.37 um
     - 18.21 x 3.70 um
     - 467.0 / 456.3 fF (-2.3 %)
     - 467.9 / 456.5 fF (-2.4 %)
   * - L = 3 um, w = 2.2 um
     - 14.21 x 3.53 um
     - 427.8 / 438.7 fF (+2.5 %)
     - 428.8 / 439.1 fF (+2.4 %)
   * - L = 3 um, w = 2.5 um
     - 14.21 x 3.83 um
     - 461.7 / 476.0 fF (+3.1 %)
     - 462.8 / 476.5 fF (+3.0 %)

The part between the outputs lies within 0.5 % of every extraction but the one
at L = 4 um, where the model gives 0.26 fF against 0.32 fF. At the drawn matrix
the model gives each gate net's share within 10 % and the rest within 1.4 %.
The sizing takes only the sum, and the fit holds the sum over the gate nets, since
a single net's share also follows the nets of the slices beside it.

A fit that leaves one sample out predicts the drawn matrix within 0.2 % and the
trial at L = 2.5 um within 1.4 %. It predicts the samples at the ends of the
range worse: -4.4 % at L = 2 um, -8.0 % at L = 4 um, +10.2 % at w = 2.2 um and
+7.3 % at w = 2.5 um. These checks ran ``pennant wiring loads fit`` on five of
the six folders, then ``pennant wiring loads predict --placement`` on the sixth
against its extraction. The width trend of the slice alone is not monotonic
(0.30, 0.36 and 0.32 fF from ``outn`` to ``vdd`` at w = 2.2, 2.37 and 2.5 um), so
you should draw a trial before you trust the model at a width outside 2.2 to
2.5 um. At L = 4 um the matrix couples 35 fF of each output to ``vss`` against
8 fF at L = 3 um, which no term follows and the planes average out.

``wiring_loads.load_frame`` gives the slice of a finger without drawing it. It
draws a stand-in of the generator's device, whose outline, diffusion, implant,
strips and gate pads follow a formula of the finger, and hands it to
``plan_frame`` of ``layout_loads.py``. ``pennant wiring loads outlines`` drew 51
variants (w from 0.5 to 2.5 um, L from 0.5 to 4 um, two off the 10 nm grid), and
the formula gives every outline of ``tests/cases/wiring_load_outlines.tsv`` to
the nm. The frame equals that of the drawn device for the 37 variants that
``plan_frame`` takes, and both refuse the other 14, whose drains span one track
level. The narrowest finger it takes is w = 0.94 um.

CMFB
----

The extraction of ``pga_cmfb`` with capacitance alone gives the figures below,
which the fit copies into the ``[cmfb]`` table. The ground part counts every net
but the other output as still. The sense sources ``c1`` and ``c2`` follow the
outputs by about half, but they take under 3 fF of either output.

.. list-table:: Wiring of the CMFB on the outputs (commit f0f19ea), in fF
   :header-rows: 1

   * - Output
     - Ground part
     - To the other output
     - Half circuit
   * - ``outp``
     - 50.45
     - 3.54
     - 57.53
   * - ``outn``
     - 51.97
     - 3.54
     - 59.05

Feeding the sizing
------------------

The committed sizing does not count the load matrix or the CMFB on the outputs
yet. ``pennant size pga --loads-wiring`` adds their half-circuit wiring from
the load block of the wiring model file to every choice it tries, on the
matrix that ``pennant layout`` would draw for that choice's load finger.
``make size`` leaves the flag off, and with the code of commit b8daa7f it wrote
the same ``sizing.json`` as at commit f0f19ea. ``pennant wiring loads
effect`` sizes the chosen finger, load length and unit current of a sizing file
again, once without and once with the load matrix and the CMFB.

At the committed choice (L = 0.8 um, load L = 3 um, unit current x 1.00) the
two add 519 fF to each output's 957 fF of modelled wiring, 460 fF from the load
matrix and 59 fF from the CMFB. The table gives the half-circuit output
capacitance at code 31 and the code-31 bandwidth, beside the extracted runs of
``doc/loads.rst`` (section "With the loads and the CMFB", commit eff22ff), which
have the arrays, the loads and the CMFB extracted with capacitance alone.

.. list-table:: ``pennant wiring loads effect`` of commit b8daa7f on the build of commit f0f19ea
   :header-rows: 1

   * - Corner
     - Output capacitance (pF)
     - Code-31 bandwidth, model (MHz)
     - Change
     - Extracted run (MHz)
   * - ``tt``
     - 2.826 / 3.345
     - 29.74 / 26.09
     - -12.3 %
     - 25.66
   * - ``ss_cold``
     - 2.993 / 3.512
     - 32.74 / 28.96
     - -11.6 %
     - 28.22
   * - ``ss_hot``
     - 3.090 / 3.609
     - 25.50 / 22.56
     - -11.5 %
     - 22.58
   * - ``ff_cold``
     - 2.722 / 3.242
     - 35.64 / 31.16
     - -12.6 %
     - 30.69
   * - ``ff_hot``
     - 2.729 / 3.249
     - 28.19 / 24.63
     - -12.7 %
     - 24.54

With both, the model lies within 2.6 % of the extracted runs at every corner
and within 0.1 % at ``ss_hot``. The code-31 bandwidth at ``ss_hot`` falls under
the sizing's target of 25 MHz and stays over the 20 MHz of the row. The role
switches keep their widths of 72, 12, 35 and 8 um at this choice.

``pennant size pga --loads-wiring --jobs 2`` of commit b8daa7f ran the whole
study on the build of commit f0f19ea in 390 s. It keeps the array finger at L = 0.8 um and the unit
current at x 1.00 (1.173 mA), but takes the load length of 2.0 um in place of
3.0 um, so the load finger narrows from 2.37 um to 1.54 um. The bandwidth then
binds, at 25.2 MHz at ``ss_hot`` and a least margin of 0.258, where the
committed sizing has 25.5 MHz and a margin of 0.272 on the gain error with
mismatch. The load matrix and the CMFB add 399 fF to each output there. The next load lengths at L = 0.8 um give 23.8 MHz
(2.5 um) and 22.6 MHz (3.0 um). The diode switch of array 1 widens from 72 to
73 um, and the other switches keep their widths. L = 1.5 um falls to a margin of
0.256 and loses the tie on its 1.673 mA.

Limits
------

- The study's load length of 2.0 um narrows the load finger to 1.54 um (two
  fingers of 3.076 um a slice side). That lies outside the fitted widths, so
  its 339 fF in the load matrix is extrapolated.
- The trials of the fit were drawn with a 1.8 um ``outp`` bus that starts
  2.8 um under the top of the top ring row, while each ring dummy's met3 tap pad
  ends 0.535 um over its bottom. A slice under 3.335 um tall joined them, so a
  trial drawn with w = 2.0 um (3.33 um) or 1.5 um (3.01 um) failed LVS with
  ``outp`` shorted to ``vdd``, and under about 3.64 um the gap was narrower than
  the kit's 0.3 um met3 spacing. The trial at w = 2.2 um of the fit had a gap
  of 0.195 um, and no DRC ran on any trial. ``pennant layout`` now narrows both
  buses in a low slice so that they keep the spacing, and refuses a slice under
  2.835 um tall, whose bus would be under 1 um (``bus_width`` of
  ``src/pennant/layout_loads.py``). The trials were not drawn again with it.
- A load segment of an odd finger count cannot be drawn, since each slice takes
  two fingers a side. With the load wiring counted, the study rejects such
  candidates at every array finger. The committed study's L = 0.5 um row takes
  a load length of 4 um, whose segments have 33 fingers in the array 1 bit 0
  group at the base current.
- The CMFB figure holds for the drawn cell. The study keeps it at every choice,
  though the CMFB's devices follow the current.
