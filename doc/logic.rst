Calibration logic
=================

cal_ctrl (rtl/cal_ctrl.sv) sets the VCO's five coarse bits cb[4:0] by a
successive-approximation search after rst_n is released, with the loop open.
The trial bit starts at the MSB, and each step sets it, waits for the ring to
settle and counts the ones of the frequency word f[7:0] over 64 clocks. Every
bit of f marks a transition of one sampled ring phase in that clock, so the
count is the number of sixteenth-turn boundaries that the ring crossed, and
12.5 MHz gives 256. A count above 258 clears the trial bit again. The two
counts above the target are half a coarse step (a step is 1.4 to 2% of 256,
3.6 to 5 counts), so the search ends on the code nearest 12.5 MHz rather than
on the highest code below it, as a half-LSB offset makes a successive-
approximation converter round. After the
last step loop_en and cal_done are asserted together, and cb is then held
until the next reset.

rst_n clears every register asynchronously and is released through a
two-flop synchroniser. The search fails, and cal_error is asserted in place of
cal_done, on a count of zero at any step, on a bit of f that keeps one value
over a whole count, or on a first count (trial 10000) outside 180 to 340.
loop_en stays low after a failure. A running ring crosses every sampler's
threshold at least twice in 64 clocks, so a bit that never changes marks a
stuck sampler or XOR.

Ports
-----

=========  =========  ===================================================
Port       Direction  Meaning
=========  =========  ===================================================
clk        input      50 MHz sample clock, rising edge
rst_n      input      asynchronous reset, active low
f[7:0]     input      transitions of the eight sampled phases in the last
                      clock
cb[4:0]    output     coarse bits, 10000 in reset
loop_en    output     closes the loop, asserted with cal_done
cal_done   output     search finished
cal_error  output     search failed
=========  =========  ===================================================

Timing
------

Clock edges are counted from the release of rst_n, the first rising edge after
it as edge 1.

============================  =========  ==========
Phase                         Clocks     Edges
============================  =========  ==========
Reset synchroniser            2          1 to 2
Step 1 (trial 10000), settle  8          3 to 10
Step 1, count                 64         11 to 74
Steps 2 to 5                  72 each    75 to 362
============================  =========  ==========

cal_done and loop_en are asserted by edge 362, 7.24 us after the release. A
failure asserts cal_error at the last count edge of the failing step, edge
74 + 72 (k - 1) for step k.

Testbench
---------

benches/logic/cal_ctrl_tb.sv is a self-checking Icarus testbench of cal_ctrl
around a behavioural model of the ring VCO and its samplers
(benches/logic/vco_model.sv). The model's frequency at code c is the
free-running frequency at code 16 plus (c - 16) coarse steps. At every clock
the ring phase advances by f_vco / 50 MHz turns, kept in sixteenths of a turn
with 24 fraction bits, and each sixteenth-turn boundary crossed toggles the
next of the eight phases. The word reaches cal_ctrl one clock later, as through
the samplers and the XOR. rst_n also drives the model's enable, which holds the
ring at a fixed starting phase, drawn for each search from a fixed seed.

The coarse step is taken from the drawn VCO at typical (9.26 MHz at code 0 and
15.7 MHz at code 31, 0.208 MHz a code, 1.66% of 12.5 MHz). A ring that runs
10% slower or faster scales its span by the same share, so the slow and fast
points use steps of 0.187 and 0.229 MHz. The free-running frequency is swept
apart from the step.

A reference search in the testbench runs the schedule and the rule above on
the model's own phase and word, independently of the RTL, and gives the
expected code, outcome and edge of each search. Each search is watched until
edge 426, 64 clocks past the end of the search with the ring still running.

================================  ==============================  ==============================
Check                             Cases                           Covers
================================  ==============================  ==============================
Code equals the reference         every search ending in          bit order, comparison, the
                                  cal_done                        count window and its settling
Code nearest 12.5 MHz             the sweep and the restarts      centring of the VCO (see below)
cal_done at edge 362              every search ending in          synchroniser and step timing
                                  cal_done
loop_en with cal_done             every search ending in          both flags rise on one edge
                                  cal_done
Flags stay, cb holds              64 clocks after cal_done        no change after the search
cal_error alone, at the expected  failing searches                first-count window, zero count,
edge, and held                                                    stuck bit, loop_en kept low
Outputs at reset values 1 ns      resets in mid-cycle             asynchronous reset of every
after rst_n falls                                                 output
================================  ==============================  ==============================

The searches are these:

- The sweep holds 36 free-running frequencies at each of the three steps, from
  16.5 steps below 12.5 MHz to 16.5 steps above it at code 16, within 8.95 to
  16.45 MHz so that the first count stays inside 180 to 340. Together the
  sweeps end at every code from 0 to 31.
- First counts of 176 and 344 must end in cal_error after step 1.
- A frozen ring (f held at zero) must end in cal_error at edge 74 and never
  assert cal_done or loop_en.
- A ring that stops below code 12, started at 14.5 MHz, must end in cal_error
  at the zero count of step 2 (edge 146).
- Each bit of f is held at 0 and at 1 in turn, at 12.396 MHz at code 16, and
  must end in cal_error after step 1 (edge 74). Further searches hold f[3] at 0
  at 9.5 MHz and at 1 at 16.2 MHz.
- Reset is asserted in mid-cycle after edges 40, 150, 300 and 361, 20 clocks
  after cal_done and 20 clocks after cal_error, and the search that follows is
  judged from its own release.

The nearest code is found from the model's ideal counts. A code passes if it
is the nearest, or a neighbour of it whose midpoint count with the nearest lies
within one count of 256. A measured count lies within one count of the ideal
one whatever the starting phase, so no search on one count per code can
separate such a pair.

A bit held at 0 makes every count 7/8 of the ring's, and a bit held at 1 makes
it 7/8 plus 64. Near typical speed both stay inside the first-count window, so
the count alone would end the search in cal_done about eight codes from the
nearest (code 25 or 7 to 8 where 16 and 17 are equally near). Each count
therefore also records which bits took both values, and a bit that did not
fails the step.

Reset test
----------

benches/logic/cal_ctrl_reset_tb.sv starts cal_ctrl with its registers unknown,
asserts rst_n with the clock running and samples the eight output bits 1 ns
after every clock edge from the first rising edge in reset on. The run holds
reset for 10 clocks, completes a search, is reset after cal_done and again in
mid-search, completes another search, and ends with a frozen ring in
cal_error, with f driven by the model throughout. Every sampled bit that is x
or z is counted.

Running
-------

``python3 scripts/logic_bench.py`` compiles both testbenches with
``iverilog -g2012``, runs them and prints the notes of the failed checks, then
``failures = N`` and ``unknown_outputs = N``. It prints no figure and exits
with status 1 when Icarus is missing, a compilation fails, a simulation stops
at its cycle limit or without reaching $finish, or a line is missing or does
not agree with the others (the number of notes must equal the failures). It
runs in about 5 s on one core.

signoff runs the script as the command bench logic_bench of
signoff/nipringadc.toml, which feeds rows logic_failures and reset_unknowns.
The planted fault tests/faults/cal_ctrl_count_reversed.patch reverses the
comparison with the target, and must fail row logic_failures.

Results
-------

On commit 7ce5b35, which cleared a trial bit above 256, the script printed
``failures = 17``, all of the nearest-code check: that rule ends on the highest
code whose count is at most 256, up to one step below 12.5 MHz. With the
half-step of rounding the script prints ``failures = 0`` and
``unknown_outputs = 0``, and with the planted fault ``failures = 246``.
