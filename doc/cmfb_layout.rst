CMFB and bias cells
===================

Design
------

``pga_cmfb`` is the common-mode feedback of the PGA and ``pga_bias`` is the
mirror that gives it and the arrays their bias lines. Both cells are drawn
from the devices that the sizing writes (``cmfb_cell`` and ``bias_cell`` in
``src/pennant/pga_cells.py``). The schematic netlists ``netlist/pga_cmfb.spice``
and ``netlist/pga_bias.spice`` stay as the sizing writes them, so LVS matches
each drawn finger to a schematic device once the parallel fingers are merged.

``pennant layout`` draws both cells in the same run as the slice and the
matrices. Magic's sky130 generator draws one multi-finger variant for each kind
of row, in the same Magic call as the array variants. ``layout_analog.py``
then places the rows, wires them with ``klayout.db`` and labels the ports.

Every row is one diffusion with its gate contacts on one side. A drain strip
carries two fingers of one device. A device with an odd finger count puts one
finger at a row end, where its drain strip ends the row. Each row end holds one
dummy finger whose gate, drain and source sit on the net of the strip at that
end. LVS drops such a dummy as a shorted device, and the extracted netlist keeps
it, so its capacitance reaches the simulation.

The NMOS rows lie in the substrate beside contacted p-tap strips on ``vss``.
The PMOS rows lie in one n-well between n-tap strips on ``vdd``. Every supply
strip of a row runs on met1 to the tap on the side away from its gate contacts.
The other strips reach met2 tracks that run along the row, and the gate contacts
reach met2 tracks beyond them. Met3 columns join each net's tracks from row to
row and carry the port labels.

The figures of ``pga_cmfb`` in this note come from commit c731ffa, with the
sizing that ``pennant size pga`` writes at that commit (finger L = 0.8 um), and
those of ``pga_bias`` from commit eff22ff, whose sizing runs the bias branch at
80 uA (``doc/loads_bias_study.rst``), by these commands::

    pennant layout --sizing build/pga/sizing.json --out build/gds --report build/layout
    signoff run signoff/pga.toml --only drc,lvs,pex
    signoff extract signoff/pga.toml pga_cmfb pga_bias --to build/cmfb/extracted
    pennant extracted --caps build/cmfb/extracted/pga_cmfb.spice --pair outp:outn --pair outn:outp

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area (``CELL.area_um2``)
     - Drawn fingers
     - Dummies
     - Rows
   * - ``pga_cmfb``
     - 35.24 um x 38.07 um
     - 1341.6 um2
     - 152
     - 14
     - 7
   * - ``pga_bias``
     - 61.87 um x 25.37 um
     - 1569.3 um2
     - 141
     - 14
     - 7

Rows of ``pga_cmfb``
--------------------

From the bottom, the cell holds a p-tap strip, the two tail rows facing each
other across the ``vbn`` track, a second p-tap strip, the sense row with its
gate tracks above it, and then the n-well. The n-well holds three n-tap strips
with a facing pair of load rows between each two of them. Each facing pair
shares one channel of gate tracks. The lower row takes the left end of each gate
contact and the upper row takes the right end, so that their stubs never meet.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Finger
     - Gates with dummies
     - Strip tracks
   * - ``tail0``, ``tail1``
     - ``MCT1``, ``MCT2`` (28 fingers each)
     - ``nfet_01v8``, 0.52 um x 0.8 um
     - 30 a row
     - ``c1``, ``c2``
   * - ``sense``
     - ``MC1``, ``MC1R``, ``MC2``, ``MC2R`` (5 fingers each)
     - ``nfet_01v8``, 4.34 um x 1 um
     - 22
     - ``x``, ``y``, ``c1``, ``c2``
   * - ``load0`` to ``load3``
     - ``MCX``, ``MCY``, ``MTRP``, ``MTRN`` (19 fingers each)
     - ``pfet_01v8_lvt``, 4.88 um x 1 um
     - 21 a row
     - ``outp``, ``x``, ``y``, ``outn``, reversed on every other row

The sense devices share two drains (``x``, ``y``) and two sources (``c1``,
``c2``). Each gate joins the strips on either side, so the row is a walk
through the ring of those four nets, with one step for each finger. The search
visits every walk of 20 steps that could still beat the best one found, so its
worst centroid offset of 0.3 finger pitch is the least that any walk of these
counts reaches. The unit tests hold the search to a brute force over every
strip choice at 2 and 3 fingers a device. The tails, the loads and the bias mirror
share their source, and a swap search places them. It starts from A B B A
columns and from plain columns, and swaps units, single fingers and row
directions while the worst offset, the sum of squares and the spread difference
fall.

The finger order runs from left to right, with D for a dummy::

    tail0  D MCT2 MCT2 MCT1 MCT1 MCT1 MCT1 MCT2 MCT2 MCT2 MCT2 MCT1 MCT1 MCT1 MCT1 MCT2 MCT2
             MCT2 MCT2 MCT1 MCT1 MCT1 MCT1 MCT2 MCT2 MCT2 MCT2 MCT1 MCT1 D
    tail1  D MCT1 MCT1 MCT2 MCT2 MCT2 MCT2 MCT1 MCT1 MCT1 MCT1 MCT2 MCT2 MCT2 MCT2 MCT1 MCT1
             MCT1 MCT1 MCT2 MCT2 MCT2 MCT2 MCT1 MCT1 MCT1 MCT1 MCT2 MCT2 D
    sense  D MC1 MC1 MC1R MC1R MC1R MC2R MC2 MC2 MC2R MC2R MC2 MC2 MC2R MC2R MC2 MC1 MC1 MC1
             MC1R MC1R D
    load0  D MCX MCX MCY MCY MCY MCY MTRP MTRP MTRP MTRP MTRN MTRN MTRN MTRN MTRN MTRN MCX MCX MCX D
    load1  D MCY MCY MCY MTRP MTRP MCX MCX MCX MCX MTRN MTRN MTRN MTRN MTRP MTRP MTRP MTRP MCY MCY D
    load2  D MTRP MTRP MCX MCX MTRN MTRN MCX MCX MCX MCX MCY MCY MCY MCY MCY MCY MTRP MTRP MTRP D
    load3  D MTRN MTRN MTRN MTRN MTRN MTRP MTRP MTRP MTRP MCY MCY MCY MCY MCX MCX MCX MCX MTRN MTRN D

The sense row ends on ``c1`` strips, so both of its dummies sit on ``c1``. The
load rows end on a ``vdd`` strip at one end and on the single finger of one
device at the other, so one load dummy sits on each of ``x``, ``y``, ``outp``
and ``outn``.

.. list-table:: Centroid of each device from the centroid of its group, in um
   :header-rows: 1

   * - Group
     - Offsets (dx, dy)
     - Worst
   * - sense
     - ``MC1`` (+0.387, 0), ``MC1R`` (-0.387, 0), ``MC2`` (+0.129, 0), ``MC2R`` (-0.129, 0)
     - 0.387
   * - tails
     - ``MCT1`` (0, 0), ``MCT2`` (0, 0)
     - 0
   * - loads
     - ``MCX`` (0, -0.209), ``MCY`` (-0.136, +0.156), ``MTRP`` (+0.136, -0.156), ``MTRN`` (0, +0.209)
     - 0.209

Rows of ``pga_bias``
--------------------

From the bottom, the cell holds a p-tap strip, the mirror row with its
``ibias`` gate track above it, and then the n-well with six diode rows, in
three pairs that face each other across a ``vbp`` track, with an n-tap strip
under, between and over the pairs.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Finger
     - Gates with dummies
     - Finger order
   * - ``mirror``
     - ``MBN`` (5 fingers), ``MBM`` (40 fingers)
     - ``nfet_01v8``, 0.52 um x 0.8 um
     - 47
     - D, 4 MBM, 2 MBN, 22 MBM, 2 MBN, 14 MBM, MBN, D
   * - ``diode0`` to ``diode5``
     - ``MBP`` (96 fingers)
     - ``pfet_01v8``, 2.37 um x 3 um
     - 18 a row
     - D, 16 MBP, D

The two mirror devices share one variant. The sizing gives ``MBN`` 0.522 um
and ``MBM`` 0.520 um, and the 5 nm grid draws both at 0.520 um, which LVS holds
within its 1 %. The search puts the centroids of ``MBN`` and ``MBM`` on one
point, but the five ``MBN`` fingers spread unevenly along the row, two left of
its middle and three right of it, one of them at the row's end. The row's dummies sit on ``ibias`` and
``vbp``. ``MBP`` takes the load segments' own finger, and its six rows share one
centroid.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Joins
     - Metal
   * - ``pga_cmfb``
     - ``outp``, ``outn``
     - the gates of ``MC1`` and ``MC2`` and the drains of ``MTRP`` and ``MTRN``
     - met3 column
   * - ``pga_cmfb``
     - ``vcm``
     - the gates of ``MC1R`` and ``MC2R``
     - met3 column
   * - ``pga_cmfb``
     - ``vbn``
     - the tail gates
     - met3 column
   * - ``pga_cmfb``
     - ``vdd``, ``vss``
     - the three n-tap strips, and the two p-tap strips
     - met3 column
   * - ``pga_bias``
     - ``ibias``
     - the drain and gate of ``MBN`` and the gate of ``MBM``
     - met3 column
   * - ``pga_bias``
     - ``vbp``
     - the drain of ``MBM`` and the drain and gate of ``MBP``
     - met3 column
   * - ``pga_bias``
     - ``vdd``, ``vss``
     - the two n-tap strips, and the p-tap strip
     - met3 column

The internal nets ``x``, ``y``, ``c1`` and ``c2`` of the CMFB run on met3
columns of their own without labels. The columns lie about the cell's middle in
mirrored pairs (``outp`` and ``outn``, ``x`` and ``y``, ``c1`` and ``c2``), so
that each output has the mirror image of the other's neighbours on met3.

Sign-off
--------

.. list-table::
   :header-rows: 1

   * - Check
     - ``pga_cmfb``
     - ``pga_bias``
   * - DRC, KLayout deck and Magic's full rules
     - no violation
     - no violation
   * - LVS
     - 10 devices and 6 ports match
     - 3 devices and 4 ports match
   * - Extraction, capacitance alone
     - 380.0 fF of wiring
     - 309.0 fF of wiring

The farthest diffusion edge lies 5.41 um from the centre line of its tap strip,
and Magic's latch-up rules LU.2 and LU.3 allow 15 um.

Output capacitance
------------------

The extraction with capacitance alone puts the wiring below on the two outputs,
as ``pennant extracted --caps`` sums it. The sum holds no device capacitance,
which the models give in simulation. It counts one capacitor between ``outp``
and ``outn`` once on each side.

.. list-table:: Wiring capacitance of the CMFB outputs, in fF
   :header-rows: 1

   * - Net
     - To ``vss``
     - To the other output
     - To other nets
     - Total
   * - ``outp``
     - 2.12
     - 3.54
     - 48.33
     - 53.99
   * - ``outn``
     - 2.71
     - 3.54
     - 49.26
     - 55.51

The largest parts are the couplings to the diode nodes, 17.3 fF from ``outp``
to ``x`` and 23.0 fF from ``outn`` to ``y``, and to ``vdd``, 13.0 fF and
15.2 fF. With the load tracks in the same order on every row, the outputs
differed by 5.1 fF and ``outp`` carried 13.9 fF to ``outn``. The reversed order
on every other row brings that to 1.5 fF and 3.5 fF.

Limits
------

- The odd finger counts of the sizing (5 for each sense device and each mirror
  device, 19 for each load) leave the centroids of the table above. No
  arrangement of these rows puts them on one point.
- One dummy of 4.88 um x 1 um sits on each output. Its gate, drain and source
  are on that net, and the extraction keeps it.
- The ac deck of the whole block still takes the CMFB and the bias from their
  schematics. They join the extracted netlist with the top cell of the next
  issue.
