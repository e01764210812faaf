# A stuck sampler bit calibrated silently

logic_bench holds each bit of f at 0 and at 1 in turn with the ring near 12.4 MHz at code 16. Until commit 1d716f9 cal_ctrl looked only at the count: a bit held at 0 makes every count 7/8 of the ring's, and one held at 1 makes it 7/8 plus 64. Both first counts stay inside 180 to 340, so the search ended in cal_done at code 25 or at codes 7 to 8, about eight codes from the nearest, and the converter closed its loop with a dead sampler and a VCO some 15% off 12.5 MHz. The testbench only checked that the RTL followed that rule.

A running ring crosses every sampler threshold at least twice in 64 clocks, because it runs at 7.7 MHz or more at every code and corner (startup rows), and below 25 MHz a bit of f cannot be 1 on every clock. So every bit of f takes both values within a count. cal_ctrl now records, over each count, which bits were seen at 1 and which at 0, and fails the step when a bit missed either value. The sixteen stuck-bit searches of logic_bench now end in cal_error at edge 74, logic_bench prints `failures = 0`, and logic_flow gives 0 violations with 0.596 ns of slack at the slow corner and 0.113 ns at the fast one.
