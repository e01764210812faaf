VCO layout
==========

The cell ``vco`` of ``spice/vco.spice`` is drawn by ``layout/vco.py``, a gdstk
script that reads the schematic, places every device in rows and writes
``build/layout/vco.gds`` (``make layout``). Every device of the schematic is
drawn, and a device with ``m`` or a width above 4 um is drawn as parallel
fingers, which LVS merges. The schematic writes every such device as the same
fingers (``w=4 ... m=4 mult=4`` for the master), because the kit's MOS model is
binned by width: the master written as one w=16 device and drawn as four w=4
fingers gave the w=2 ring sources 8% less current after extraction. The kit's
KLayout PCells are not installed, so the layers and rules are taken from the
kit's Magic technology file and its KLayout deck.

.. image:: vco_layout.png
   :width: 60%

The picture is drawn by ``python3 layout/plot.py build/layout/vco.gds
doc/vco_layout.png`` from the layout of commit 86031a5.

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
     - 126.8 x 82.8
   * - Bias and tune nfets
     - Stack and reference nfets, coarse switches, tune sinks and common-gate
       devices, in a p-tap guard ring
     - 85.3
     - 100.0 x 30.4
   * - Ring
     - Four stages of the a half in the lower row and four of the b half
       mirrored above them about a shared n-tap strip, with the enable
       devices at the left end
     - 118.2
     - 62.8 x 26.8
   * - Bias pfets
     - Mirrors, master, tune mirror and replica loads, in an n-well with an
       n-tap guard ring
     - 147.5
     - 50.9 x 14.9
   * - Resistors
     - ``xrn`` and ``xrp``, straight res_high_po bodies of 0.35 by 92 um, in
       a p-tap guard ring
     - 165.0
     - 99.4 x 10.4
   * - Decoupling
     - The four cap_mim_m3_1 of 5 by 5 um
     - 176.7
     - 32.6 x 11.7
   * - Supply and port columns
     - 38 metal-3 columns at a pitch of 0.8 um
     - 0
     - 29.2 x 187.6

The cell measured 159.0 by 189.0 um, and LVS reported an area of 30,041 um²
(``signoff run signoff/vco.toml --only drc,lvs,pex`` on commit 6497887). The
nbias feed of eight ring-source copies into eight diodes (commit 86031a5) adds
14 fingers to the bias row, and LVS then reports 30,550 um² with DRC clean
(``signoff run signoff/vco.toml --only drc,lvs``, working tree of that commit).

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

* The coarse array holds 85 units (16 diode, 38 fixed and 31 coarse) in a grid
  of 9 rows by 11 columns inside a ring of dummies, 143 places in all.
  ``xmcoarse0`` takes the centre, and every other group is placed in pairs
  that are point-symmetric about the centre, spread over the inner places, so
  each group's centroid lies at the centre. The 14 places of the grid that
  no unit needs are its outermost ones, at the two short sides. Dummies have
  gate, drain and source on ``vss``.
* Every unit is one finger of w 2 and l 8 with its own diffusion, and all
  units face the same way.
* The a and b halves of the ring are mirrored about the shared n-tap strip in
  the middle of the ring block, and every stage is the same drawing, so the
  eight ring nodes see the same devices and nearly the same wiring.
* The two bias resistors are drawn straight, so their length is the
  schematic's with no bends.

The unit counts (``UNIT_DIODE``, ``FIXED``, ``COARSE``) are constants at the
top of the script. The grid takes the largest odd number of rows that fits
the square root of the unit count and as many odd columns as needed, so that
N0 38 adds two columns rather than a whole ring. The script stops if the counts
disagree with the schematic.

Verification
------------

The drawn checks below were run on commit 6497887 with::

    signoff run signoff/vco.toml --only drc,lvs,pex

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout (sky130A_mr.drc)
     - 0 errors
   * - DRC, Magic full rules
     - 0 errors
   * - LVS (Magic and netgen)
     - 199 devices and 19 ports match
   * - Wiring capacitance
     - 2,060 fF over the whole cell

``signoff extract signoff/vco.toml vco`` writes the extracted netlist to
``build/extracted/vco.spice``. The planted fault
``tests/faults/vco_drain_open.patch`` leaves the drain of the ``xmcoarse0``
unit off its line, and LVS must fail on it. The fault was not run on this layout,
and its patch still applies to the script.

Ring node loads
---------------

The wiring on each ring node is the sum of the extracted capacitors that
touch it. A coupling to a node that swings the other way loads the node about
twice its value, so the effective figure weights each coupling by one minus
the cosine of the phase between the two nodes (2 to the partner, 1.7 to the
next and previous stage, 1 to the supplies and bias lines).

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Effective (fF)
   * - a0
     - 11.2
     - 15.0
   * - a1
     - 7.7
     - 10.2
   * - a2
     - 10.0
     - 11.9
   * - a3
     - 10.8
     - 13.4
   * - b0
     - 10.6
     - 14.3
   * - b1
     - 8.4
     - 11.3
   * - b2
     - 10.7
     - 13.5
   * - b3
     - 10.0
     - 13.1

About 3 to 4 fF of each figure is to the supplies, about 1.8 fF is to the
partner node through the two keeper lines, 1 to 3.6 fF is to the other ring
nodes where their lanes run side by side, and 1 to 1.7 fF is to the phase
outputs. The phase outputs ph0 to ph7 carry 16 to 28 fF each.

The schematic's node loads (``xload_*``) were sized for this wiring, about
13 fF a node. The wiring is more than the w 2.07 loads that the ring was
designed with, so the loads are now w 0.6 l 0.45, and the rest of the lost
speed is taken back by the reference current (``xrn`` and ``xrp`` at 92 um
instead of 108.8 um). The span ratio f(31)/f(0) of the extracted ring was
1.76 at N0 34, so N0 is 38 (doc/failures/vco_layout_node_loads.md). The
schematic alone now runs faster than the extracted cell, which is the one that
the rows judge.

Extracted performance
---------------------

vco_tune loads the VCO with what it drives in the converter: the input pair,
tail and precharge devices of the eight StrongARM samplers, clocked at 50 MHz
so that their kickback is present, the interpolation and direct resistors of
``quantizer`` and the 270 fF edge caps. The reference current reaches ``ib``
through a PMOS mirror from a 10 uA bench source, as the bias cell delivers it.
The same deck serves signoff/vco.toml and the converter configuration.

Each code is started from the operating point and counted from 200 ns. The
search and codes 0 and 31 count about four periods. The code nearest 12.5 MHz
and its two neighbours are counted over about fifteen periods, because the
kickback moves a four-period count by up to 0.2% (doc/failures/vco_step_count_window.md).

The figures below are from ``signoff sim signoff/vco.toml vco_tune --corner C``
(tt, ss and ff) and ``signoff sim signoff/nipringadc.toml vco_tune --corner C
--at temp=T`` (the other six points), with the netlist of commit 6497887 and
the deck of commit 8cf4269. The converter configuration's runs at tt 27 C, ss
-20 C and ff 100 C are the same simulations as signoff/vco.toml's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - f(0) (MHz)
     - f(31) (MHz)
     - Step (%)
     - step_excess
   * - tt
     - -20
     - 9.99
     - 16.90
     - 1.967
     - 1.10
   * - tt
     - 27
     - 9.26
     - 15.71
     - 1.681
     - 1.01
   * - tt
     - 100
     - 8.04
     - 13.70
     - 1.454
     - 0.99
   * - ss
     - -20
     - 9.33
     - 15.80
     - 1.812
     - 1.08
   * - ss
     - 27
     - 9.00
     - 15.34
     - 1.684
     - 1.03
   * - ss
     - 100
     - 8.14
     - 14.01
     - 1.531
     - 1.01
   * - ff
     - -20
     - 10.14
     - 16.99
     - 1.821
     - 1.03
   * - ff
     - 27
     - 9.27
     - 15.57
     - 1.625
     - 1.00
   * - ff
     - 100
     - 8.01
     - 13.50
     - 1.403
     - 0.99

At tt and 27 C the span is 1.032 of its 6.25 MHz minimum (span_factor). The
lowest high level of the phase outputs is 0.991 of vdd and the highest low
level 0.004 of vdd over the nine points.

The step is largest at tt -20 C. There, fifteen-period counts of codes 9 to 12
give 12.018, 12.241, 12.487 and 12.687 MHz: code 11, 0.1% from 12.5 MHz, is
pulled about 0.2% towards the fourth subharmonic of the sampling clock by the
kickback, which makes the step below it 1.97% and the one above it 1.60%.

The schematic alone at the old sizes, with every device written as its
fingers, gave 8.30 to 14.57 MHz and a step of 1.63% at tt
(``signoff sim signoff/vco.toml vco_tune --corner tt --schematic``).

The other converter benches on the extracted VCO gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
   * - startup
     - tt, 27 C
     - 9.150, 12.476 and 15.667 MHz at codes 0, 16 and 31, vres_ratio 0.9998
   * - startup
     - ss, -20 C
     - 9.117, 12.457 and 15.602 MHz, vres_ratio 0.9998
   * - startup
     - ff, 100 C
     - 8.185, 11.009 and 13.754 MHz, vres_ratio 0.9997
   * - vco_cal
     - tt, 27 C
     - code 15, freq_error_pct 0.003, cal_time_us 7.222, cal_clocks 362,
       cal_error low
   * - vco_cal
     - ff, -20 C
     - code 8, freq_error_pct -0.373, cal_time_us 7.222, cal_clocks 362,
       cal_error low

vco_cal searches code 8 at ff -20 C where vco_tune finds code 11. The two
benches feed the tune nodes differently (held summer and minor-DAC currents in
vco_cal, resistors from 0.9 V in vco_tune), and the difference was not traced
further. vco_cal at the other seven points and startup at the other
six were not run on the extracted VCO.
