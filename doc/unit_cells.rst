Array unit cells
================

Design
------

The unit cells were the first layout of the PGA's arrays, and the array
finger is still sized for them. The slice matrix of ``doc/arrays.rst`` has
replaced their layout. The two transconductor arrays of the PGA were built from unit cells. Each unit
is one NMOS differential pair with its own tail transistor and two tail-gate
switches. ``pga_array1_unit`` is the array 1 unit with 22 fingers a side, and
``pga_array2_unit`` is the array 2 unit with 6 fingers a side. Both use the
same finger at the same current density, so ``beta`` is the finger ratio 22/6.

The pair row is drawn A B B A. Each side is split into two halves of 11 or 3
fingers, and the halves of side A sit at both ends around the two halves of
side B, so both sides share one centroid. A dummy of two fingers closes each
end of the pair row and of the tail row. The tail sits under the pair with the
same finger count as one side. The pass switch ``MON`` connects the tail gate to
the bias line and ``MOFF`` pulls it to ``vss``. A p-substrate tap ring on
``vss`` surrounds the cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Array 1 unit
     - Array 2 unit
     - Joins in the PGA
   * - ``outp``, ``outn``
     - drains of sides B and A
     - drains of sides B and A
     - the outputs, on met3
   * - ``g1p``, ``g1n`` / ``g2p``, ``g2n``
     - gates of sides A and B
     - gates of sides A and B
     - the array's gate lines, which the role switches tie to ``inp`` and
       ``inn`` or to ``outn`` and ``outp``, on met2
   * - ``s1`` / ``s2``
     - common source
     - common source
     - the source node of the unit's bit, shared only by units of that bit
   * - ``vbn``
     - tail bias line
     - tail bias line
     - the bias block, on met2
   * - ``en``, ``enb``
     - tail switch gates
     - tail switch gates
     - the decoder outputs of the unit's bit, on met2
   * - ``vss``
     - substrate and tail source
     - substrate and tail source
     - ground

A unit conducts when ``en`` is high and ``enb`` is low. Every track runs to
both cell edges, so abutting tiles join all of them. Tiles of different bits,
or of different arrays, need a break in ``s1``/``s2``, ``en`` and ``enb`` when
the full layout is drawn.

Sizing
------

``pennant size unit`` reads ``specs/pga.toml`` and the gm/ID tables of
``nfet_01v8`` at the five corners. It keeps the pair candidates (L of 0.5 to
4 um, gm/ID of 8 to 20 in steps of 0.5) whose finger can be drawn, whose array
current at code 31 stays within 1.2 mA, and whose screened code-31 bandwidth
stays above 1.5 times the 20 MHz row at every corner. Of those that hold the
NMOS arrays' output conductance at code 31 under half an array 2 unit gm
(review finding R3), it takes the one with the least gate area per unit gm.
Each corner carries the nominal current density, because the tails are
mirrored from a fixed reference. The pair's drain and gate sit at ``vcm``, so
VDS equals VGS. Last, every device size is loaded in ngspice at each corner,
and a size without a valid model bin moves the choice to the next candidate.

The sweep adds lengths of 2.5, 3 and 4 um to the 0.15 to 2 um of the plan.
At 2 um the best candidate holds the NMOS arrays at 0.508 of a unit gm, just
over the limit. At 4 um every gm/ID that keeps the array current within
1.2 mA misses the bandwidth screen.

Every ngspice run of the tool starts from the kit's ``spinit``, whose
``ngbehavior=hsa`` bins a multi-finger device by its finger width, as
``signoff`` does. Without it, ngspice bins by the total width, and three
fingers of 1.7 to 2.1 um at L = 3 um select a bin with a negative ``Pclm`` and
do not load.

The figures below come from ``pennant size unit`` on the tables of
``pennant gmid`` at commit 2e693ee of this repository.

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
   * - Pair and tail length
     - 2.5 um
   * - Pair gm/ID at ``tt``
     - 14.0 S/A
   * - Finger width of the pair
     - 1.68 um
   * - Tail gm/ID at ``tt`` and finger width
     - 6 S/A, 0.56 um
   * - Array current at code 31
     - 1.186 mA against 1.2 mA
   * - Array 2 units conducting at code 31
     - 83 (21 array 1 units of 22/6 and 6 array 2 units)

.. list-table:: Predicted operating point of one array 2 unit side
   :header-rows: 1

   * - Corner
     - gm/ID
     - VGS (V)
     - ID (uA)
     - gm (uS)
     - gm/gds
     - Share of a unit gm
     - Screened bandwidth (MHz)
     - Tail margin (V)
   * - ``tt``
     - 14.00
     - 0.769
     - 7.15
     - 100.1
     - 199
     - 0.417
     - 41.5
     - 0.156
   * - ``ss_cold``
     - 15.81
     - 0.820
     - 7.15
     - 113.1
     - 200
     - 0.415
     - 45.8
     - 0.115
   * - ``ss_hot``
     - 12.44
     - 0.763
     - 7.15
     - 89.0
     - 197
     - 0.422
     - 36.6
     - 0.152
   * - ``ff_cold``
     - 16.46
     - 0.783
     - 7.15
     - 117.8
     - 199
     - 0.417
     - 49.0
     - 0.152
   * - ``ff_hot``
     - 12.97
     - 0.724
     - 7.15
     - 92.8
     - 196
     - 0.424
     - 39.2
     - 0.191

The screened bandwidth counts the 1 pF half-circuit load, the gates of the six
diode-side array 2 units and the drains of all 42 units. It leaves out the
PMOS loads, the role switches and wiring, which is why it must keep 1.5 times
the row. The share counts only the NMOS arrays. The PMOS loads add their own
conductance, which the load sizing of the full PGA must budget.

The gate capacitance this length brings is large. One array 1 side has about
490 fF of gate at ``tt``, so the array 1 gate line at code 31 carries about
10 pF. The role switches on the input side must be sized for that load
(review finding R1).

Layout
------

The two unit cells were drawn, and passed DRC, LVS and extraction in
``signoff run`` at commit 2e693ee. They could not form the block, since the
42 units share no pitch and no group can have its centroid at the centre of
the arrays. The slice matrix of ``doc/arrays.rst`` has replaced them, and
``pennant layout`` no longer draws them. Their schematics stay, because the
finger sizing above still comes from ``pennant size unit``.

Known deviations
----------------

The gm/ID tables are swept on a reference finger of 1 um. The drawn finger is
1.68 um, and at the sizing's ``tt`` bias one array 2 side carries 7.65 uA in
ngspice against the 7.15 uA of the tables (``doc/drain_cap.rst``, both netlists).
The 7 % comes from the narrow-width dependence and the model bin of the wider
finger. The full sizing should sweep the chosen finger width before it sets
the tail currents.
