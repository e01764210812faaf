VCO layout
==========

The cell ``vco`` of ``spice/vco.spice`` is drawn by ``layout/vco.py``, a gdstk
script that reads the schematic, places every device in rows and writes
``build/layout/vco.gds`` (``make layout``). Every device of the schematic is
drawn, and a device with ``m`` or a width above 4 um is drawn as parallel
fingers, which LVS merges. The kit's KLayout PCells are not installed, so the
layers and rules are taken from the kit's Magic technology file and its
KLayout deck.

.. image:: vco_layout.png
   :width: 60%

The picture is drawn by ``python3 layout/plot.py build/layout/vco.gds
doc/vco_layout.png`` from the layout of commit 1d07176.

Floorplan
---------

The blocks are stacked from the bottom up, each starting at x = 0. A column
of metal 3 for every net that leaves its block runs at the right-hand side,
and the ports are labelled at the top of their columns.

.. list-table::
   :header-rows: 1
   :widths: 25 45 15 15

   * - Block
     - Contents
     - Place y (um)
     - Size (um)
   * - Coarse array
     - The units of ``xmunit``, ``xmfixed`` and ``xmcoarse0`` to
       ``xmcoarse4``, with a ring of dummies, in a p-tap guard ring
     - 0
     - 107.6 x 81.6
   * - Bias and tune nfets
     - Stack and reference nfets, coarse switches, tune sinks and common-gate
       devices, in a p-tap guard ring
     - 84.1
     - 100.0 x 30.4
   * - Ring
     - The a half in the lower row and the b half in the upper row, one
       cluster for each stage with its keeper, node load and the pull and push
       devices of its output inverter, then one cluster with the output
       inverters' source and sink devices, the output loads and the enable
       devices
     - 117.1
     - 109.3 x 55.6
   * - Bias pfets
     - Mirrors, master, tune mirror and replica loads, in an n-well with an
       n-tap guard ring
     - 168.6
     - 50.9 x 14.9
   * - Resistors
     - ``xrn`` and ``xrp``, straight res_high_po bodies of 0.35 by 108 um, in
       a p-tap guard ring
     - 186.0
     - 115.4 x 10.5
   * - Decoupling
     - The four cap_mim_m3_1 of 5 by 5 um
     - 199.0
     - 32.6 x 11.7
   * - Supply and port columns
     - 38 metal-3 columns at a pitch of 0.8 um
     - 0
     - 30.0 x 210.0

The cell measures 147.6 by 216.6 um, and LVS reports an area of 31,970 um².

Wiring
------

Each row of devices is followed by a routing channel. Every source, drain and
gate contact rises in metal 1 to a metal-2 track of its net in the channel,
and the tracks are packed left to right so that nets that do not overlap share
a track. A net that reaches another block is carried to its column at the
right. A net that stays within one block but reaches several channels gets a
metal-3 column of its own near the mean of its contacts. In the ring block the
nfets and pfets of a row face each other across one channel. The devices on
the far side are drawn upside down, and their contacts fall to a second set
of tracks above the first. The ring nodes (a0 to a3, b0 to b3) are given the
tracks next to the devices on both sides of a channel, so their stubs are the
shortest, and the other nets take the tracks in the middle.

Supplies reach the guard rings and the tap strips under every row through
metal 1 along each strip. Every n-well holds its own n-tap strip.

Matching
--------

* The coarse array is a 9 by 9 grid of 81 units inside a ring of dummies, 121
  units in all. ``xmcoarse0`` takes the centre, and every other group is
  placed in pairs that are point-symmetric about the centre, spread over the
  grid's rings, so each group's centroid lies at the centre. Dummies have
  gate, drain and source on ``vss``.
* Every unit is one finger of w 2 and l 8 with its own diffusion, and all
  units face the same way.
* The a and b halves of the ring are mirrored about the shared n-tap strip in
  the middle of the ring block. Stage b0 lies over a0, b1 over a1 and so on,
  and the clusters of both rows have the same pitch, so every keeper pair
  joins its two nodes through a short column.
* The two bias resistors are drawn straight, so their length is the
  schematic's with no bends.

The unit counts (``UNIT_DIODE``, ``FIXED``, ``COARSE``) are constants at the
top of the script. The grid grows to the next odd square when they change, and
the script stops if they disagree with the schematic.

Verification
------------

The drawn checks are run with::

    signoff run signoff/vco.toml -j 1 --only drc,lvs,pex,faults

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout (sky130A_mr.drc)
     - 0 errors
   * - DRC, Magic full rules
     - 0 errors
   * - LVS (Magic and netgen)
     - 180 devices and 19 ports match
   * - Planted fault (``vco_drain_open``)
     - caught by LVS
   * - Wiring capacitance
     - 2,483 fF over the whole cell

``signoff extract signoff/vco.toml vco`` writes the extracted netlist to
``build/extracted/vco.spice``. The planted fault
``tests/faults/vco_drain_open.patch`` leaves the drain of the ``xmcoarse0``
unit off its line, and LVS must fail on it.

The wiring on each ring node is the sum of the extracted capacitors that
touch it, to every other net. The previous layout kept each output inverter
and its load inside its stage's cluster.

.. list-table::
   :header-rows: 1

   * - Node
     - Previous layout (fF)
     - This layout (fF)
   * - a0
     - 30.8
     - 25.7
   * - a1
     - 27.6
     - 26.6
   * - a2
     - 28.4
     - 25.3
   * - a3
     - 47.8
     - 40.9
   * - b0
     - 31.2
     - 25.8
   * - b1
     - 27.9
     - 26.2
   * - b2
     - 28.0
     - 25.0
   * - b3
     - 49.8
     - 39.8

About 5 fF of each figure is to the substrate, and 4 to 7 fF is to the
partner node through the two metal-3 columns that cross the block side by
side. The phase outputs ph0 to ph7 carry 26 to 47 fF each.

The vco_tune bench on the extracted netlist at tt gives the figures below,
from ``signoff sim signoff/vco.toml vco_tune --corner tt -j 1`` on the layout
of commit 1d07176. The last column is the previous layout's extracted netlist
with its wiring capacitors removed. A frequency of
0 means fewer than two rising edges on a0 in the bench's window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Extracted, no wiring
   * - f_min_mhz (code 0)
     - 9.31
     - 0
     - 8.27
   * - f_max_mhz (code 31)
     - 15.65
     - 6.99
     - 14.54
   * - max_step_pct
     - about 1.6
     - 0.79
     - 1.82

The wiring on the ring nodes, 25 to 41 fF each, still slows the ring by more
than half, so 12.5 MHz is out of reach and the step is taken at code 31. The
drawn ring needs either a compact stage layout with its own local wiring or a
schematic that allows for this load.

