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
doc/vco_layout.png`` from the layout of commit ec5da39.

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
     - Four stages of the a half in the lower row and four of the b half
       mirrored above them about a shared n-tap strip, with the enable
       devices at the left end
     - 117.1
     - 62.8 x 26.8
   * - Bias pfets
     - Mirrors, master, tune mirror and replica loads, in an n-well with an
       n-tap guard ring
     - 146.3
     - 50.9 x 14.9
   * - Resistors
     - ``xrn`` and ``xrp``, straight res_high_po bodies of 0.35 by 108.8 um, in
       a p-tap guard ring
     - 163.8
     - 115.4 x 10.5
   * - Decoupling
     - The four cap_mim_m3_1 of 5 by 5 um
     - 176.7
     - 32.6 x 11.7
   * - Supply and port columns
     - 38 metal-3 columns at a pitch of 0.8 um
     - 0
     - 30.0 x 187.6

The cell measures 147.6 by 187.8 um, and LVS reports an area of 27,864 um² in the whole signoff run of commit 18c8f49 (resistors at 108.8 um).

Wiring
------

Outside the ring, each row of devices is followed by a routing channel.
Every source, drain and gate contact rises in metal 1 to a metal-2 track of
its net in the channel, and the tracks are packed left to right so that nets
that do not overlap share a track. A net that reaches another block is carried
to its column at the right. A net that stays within one block but reaches
several channels gets a metal-3 column of its own near the mean of its
contacts.

Supplies reach the guard rings and the tap strips under every row through
metal 1 along each strip. Every n-well holds its own n-tap strip.

Ring stage
----------

The ring block does not use the channel-and-track scheme. Each stage is drawn
by ``RingRow.stage`` and placed four times in each half, and it contains the
columns below, from left to right. The nfets lie between the p-tap and a
narrow channel, the pfets between the channel and the n-tap, and every gate is
vertical.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Devices
   * - Stack and keeper
     - Source, pull, keeper pull and keeper source on one pfet diffusion, and
       sink, push, keeper push and keeper sink on one nfet diffusion. The
       node's drain contact is shared by the stage and its keeper.
   * - Node load
     - ``xload`` pfet and nfet on one vertical gate
   * - Output stack
     - Pull and push of the output inverter, the source as four fingers and
       the sink as two. The inner nodes are joined by a metal-1 bar over the
       diffusion.
   * - Output load
     - ``xoload`` pfet and nfet, gate on the phase

Where two devices of a stack differ in width, the diffusion steps 0.27 um past
the wider gate, and the node between them has no contact. Gates on pbias and
nbias are contacted on the outer side, on a metal-1 track next to the tap, and
supply contacts reach the tap strip in li. Every other contact lands in the
channel, where each net has a metal-1 lane (four lanes in each half). A gate
contact next to a drain contact in the channel is moved 0.6 um sideways along
a poly jog to keep the li spacing.

The stages are placed in the order a0 a3 a1 a2 (b0 b3 b1 b2 in the upper
half), so a ring node reaches the next stage's input within two stage pitches
of 14.2 um. Stage bk faces stage ak, and each keeper input is a metal-2 line
straight across the n-tap from the facing stage. The twist crosses at the a3
and b3 stages, and its two metal-2 lines are kept 3.3 um apart to limit the
coupling between a3 and b3. The phase outputs and en drop to metal-2 tracks
over the nfets and run to their columns. Only the phases, pbias, nbias, en,
vdd and vss leave the ring block.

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
  the middle of the ring block, and every stage is the same drawing, so the
  eight ring nodes see the same devices and nearly the same wiring.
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
     - 1,950 fF over the whole cell

``signoff extract signoff/vco.toml vco`` writes the extracted netlist to
``build/extracted/vco.spice``. The planted fault
``tests/faults/vco_drain_open.patch`` leaves the drain of the ``xmcoarse0``
unit off its line, and LVS must fail on it.

The wiring on each ring node is the sum of the extracted capacitors that
touch it, to every other net. The previous layout routed the ring through the
channel-and-track scheme of the other blocks (commit e0798af).

.. list-table::
   :header-rows: 1

   * - Node
     - Previous layout (fF)
     - This layout (fF)
   * - a0
     - 25.7
     - 11.4
   * - a1
     - 26.6
     - 7.9
   * - a2
     - 25.3
     - 10.2
   * - a3
     - 40.9
     - 10.9
   * - b0
     - 25.8
     - 10.7
   * - b1
     - 26.2
     - 8.5
   * - b2
     - 25.0
     - 10.9
   * - b3
     - 39.8
     - 10.1

About 3 to 4 fF of each figure is to the supplies, about 1.8 fF is to the
partner node through the two keeper lines, and 1 to 3.6 fF is to the other
ring nodes where their lanes run side by side. The phase outputs ph0 to ph7
carry 15 to 26 fF each.

The vco_tune bench on the extracted netlist at tt gives the figures below,
from ``signoff sim signoff/vco.toml vco_tune --corner tt -j 1`` on the layout
of commit ec5da39. The last column is the previous layout (commit 1d07176). A
frequency of 0 means fewer than two rising edges on a0 in the bench's window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Previous layout, extracted
   * - f_min_mhz (code 0)
     - 9.31
     - 5.99
     - 0
   * - f_max_mhz (code 31)
     - 15.65
     - 10.56
     - 6.99
   * - max_step_pct
     - about 1.6
     - 1.17
     - 0.79

The extracted ring runs at about two thirds of its schematic frequency, up
from less than half. A ring node now carries about a quarter of its own
capacitance in wiring, but 12.5 MHz is still out of reach, so the step is
taken at code 31. The rest of the loss has not yet been split between the
drawn devices and the phase outputs.
