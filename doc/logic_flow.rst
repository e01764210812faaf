Calibration logic flow
======================

The calibration logic cal_ctrl is synthesised, placed and routed on the
sky130hd standard cells by the kit's stock OpenROAD flow scripts, clocked at
50 MHz. ``scripts/logic_flow.sh`` runs the flow in a clean folder,
build/flow/cal_ctrl, times the routed block at a slow and a fast corner and
prints three figures. The bench logic_flow runs the script under ``signoff``,
and ``make flow`` runs it alone. Its configuration, constraints and timing
script are in flow/cal_ctrl.

======================  ==========================================  ===========
Figure                  Meaning                                     Limit
======================  ==========================================  ===========
``violations``          routing, antenna, layout and electrical     at most 0
                        rule violations, counted as listed below
``slack_slow_ns``       worst setup or hold slack at the slow       at least 0
                        corner, in ns
``slack_fast_ns``       worst setup or hold slack at the fast       at least 0
                        corner, in ns
======================  ==========================================  ===========

The script exits non-zero and prints no figure when a tool, the flow or the
kit's files are missing, when a stage of the flow fails, or when a report is
missing or cannot be read. Every other line of the flow goes to logs in the
work folder.

Flow settings
-------------

Yosys reads the SystemVerilog source through its built-in slang front end. The
state machine is re-encoded one-hot and kept, and the script fails unless the
mapped netlist holds registers of sync, state, timer, count, cb and trial.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - typedef enum, always_ff and logic in the source
   * - ``DIE_AREA``
     - 0 0 70 68 (um)
     - a small die with 5 um of margin for the pins
   * - ``CORE_AREA``
     - 5.06 5.44 64.86 62.56 (um)
     - on the site grid of 0.46 by 2.72 um, 21 rows
   * - ``PLACE_DENSITY``
     - 0.70
     - the cells fill 64% of the core
   * - ``CORNERS``
     - slow fast
     - the flow repairs both corners, not only the typical one
   * - ``SLOW_LIB_FILES``
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - below the converter's 1.71 V and at its 100 C
   * - ``FAST_LIB_FILES``
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - above its 1.89 V and below its -20 C
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 (ns)
     - the parasitics at sign-off are extracted afresh and differ from the
       flow's estimate
   * - ``TNS_END_PERCENT``
     - 100
     - every failing endpoint is repaired
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1
     - timing is repaired in ``POST_CTS_TCL`` instead
   * - ``POST_CTS_TCL``
     - flow/cal_ctrl/post_cts.tcl
     - sources the constraints again once the clock tree is built, then
       repairs timing and legalises the placement
   * - ``NUM_CORES``
     - 2
     - set by the script, so that a run does not depend on the machine's
       number of cores

No seed is set, and repeated runs of one configuration gave the same figures.
The flow's LVS target is not run, because it stops while KLayout reads the
platform's CDL netlist of the standard cells (the resistor of
sky130_fd_sc_hd__conb_1 has no value).

Constraints
-----------

The clock clk has a period of 20 ns, with an uncertainty of 0.25 ns for setup
and 0.1 ns for hold. A derate of 5% applies to every cell and net delay (late
1.05, early 0.95), in the flow's own repair and at sign-off.

Port budgets count from the mean clock arrival at the block's registers, as
``at_mean_arrival`` of the sign-off tool's SDC procedures gives it. The converter's
samplers and the block then see one clock edge, whatever the latency of the
block's own tree.

.. list-table::
   :header-rows: 1
   :widths: 16 22 26 36

   * - Port
     - Driver or load
     - Budget
     - Reason
   * - clk
     - sky130_fd_sc_hd__clkbuf_4
     - 20 ns period
     - the converter's sampling clock
   * - f[7:0]
     - sky130_fd_sc_hd__inv_1
     - arrives 0.2 to 4.0 ns after the rising edge
     - the quantizer's frequency word settles after a slow sampler decision at
       ss, the XNOR and the wire, and changes no earlier than the fastest
       clock-to-output of the previous-sample flop
   * - rst_n
     - sky130_fd_sc_hd__buf_1
     - 10 ns from the port to every register, no hold or removal check
     - the release is asynchronous and passes a two-stage synchroniser, and the
       other registers wait two clocks for it
   * - cb[4:0]
     - 20 fF
     - settled 9 ns after the rising edge (output delay 11 ns)
     - gates of the VCO's coarse switches and their wiring
   * - loop_en
     - 50 fF
     - settled 9 ns after the rising edge (output delay 11 ns)
     - gates the quantizer's retiming on the falling edge at 10 ns, and drives
       the integrator and summer switches
   * - cal_done, cal_error
     - 10 fF
     - settled 9 ns after the rising edge (output delay 11 ns)
     - status outputs, held to the same budget

Sign-off timing
---------------

Each corner is timed in an OpenROAD session of its own over the final
database, with only that corner's Liberty loaded. OpenRCX extracts the
parasitics of the routed block with the kit's maximum rules at the slow corner
and its minimum rules at the fast corner. The constraints are then read with the
clock tree built and clocks propagated. The slack of a corner is the worst of
the setup and hold slacks over every path group, recovery and the bound on
rst_n included.

The script fails when a driver whose net reaches a load has no parasitics, when
``check_setup`` reports anything in its checks of unconstrained endpoints,
unclocked registers, generated clocks and combinational loops, or when a slack
is not a finite number.

Counted violations
------------------

============================================  ==========================================
Source                                        Violations counted
============================================  ==========================================
Detailed router's DRC report                  every violation left after routing
Router's metrics                              nets that break the antenna rule after the
                                              router's last repair
KLayout DRC of the final GDS                  every item of the platform's rule deck
Final report of the flow                      maximum slew, capacitance and fanout
Sign-off timing, each corner                  maximum slew, capacitance and fanout
============================================  ==========================================

Results
-------

The figures below come from ``signoff sim signoff/nipringadc.toml logic_flow``
on commit cc71121. The run took 3 min 47 s on two threads and used 307 s of CPU
time (135% of one core). The flow's stages took 160 s, of which global routing
took 48 s and detailed routing 72 s.

=========================  =========
Figure                     Value
=========================  =========
``violations``             0
``slack_slow_ns``          0.5811
``slack_fast_ns``          0.1082
=========================  =========

=========  ===============  ==============  ======================================
Corner     Setup slack      Hold slack      Worst setup path
=========  ===============  ==============  ======================================
slow       3.391 ns         0.581 ns        f[0] to trial[1], through the ones
                                            count, the adder and the comparison
fast       8.136 ns         0.108 ns        state[1] to loop_en
=========  ===============  ==============  ======================================

The worst hold path at the fast corner is the synchroniser, sync[0] to sync[1].

The block holds 248 cells with an area of 2,172 um², of which 46 are tap cells.
The 202 logic cells are 33 flip-flops, 121 gates, 21 inverters, 19 buffers
added by timing repair and 8 clock-tree buffers and inverters. 275 fill cells
complete the rows. The core is 3,416 um² and the die 70 by 68 um.

.. image:: logic_flow_layout.png
   :width: 60%

The picture shows the routed block with the wells, diffusion, poly, local
interconnect and metal 1 to 5. It is drawn by
``$PYTHON_EXE flow/cal_ctrl/plot_layout.py`` from the final GDS of the same
run and the platform's layer properties.
