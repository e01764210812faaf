# Carry step read large by a short count

vco_tune starts the ring from its operating point for every code it simulates, and counted rising edges of ring node a0 from 100 ns to 400 ns. With the redesigned VCO at tt this gave a step of 1.89% between codes 15 and 16, 1.14 times the mean step over the array (step_excess), as if the 01111 to 10000 carry were 0.9% of a unit off.

The units of one bit are one instance with m and mult, and at the typical corner without mismatch nothing makes the carry differ from any other step. The same deck with the count from 200 ns to 700 ns gave 1.69% and a step_excess of 1.02 (tt, 27 C), so the 14% came from the ring still settling from its start during the first period of the count.

The count now waits 200 ns and runs to 600 ns, five periods at 12.5 MHz. Each simulated code costs 0.2 us more.

A deck that held each code for 1.6 us found the 01111 to 10000 step 8% smaller than its neighbours and the next step 5% larger (tt, codes 13 to 18), and the early and late counts agreed within 0.03%. What remains of step_excess is therefore partly a real shortfall of bit 4, about 0.5% of its current, and partly the count itself: sampler kickback moves the ring period by about 0.2% from clock to clock, which five periods do not average out.
