# First compact ring order left 20 fF on a3 and b3

The first compact stage layout placed the stages in the order a0 a1 a3 a2 and crossed the twist at the a0 stage. The nodes a0 to a2 and b0 to b2 carried 9.5 to 10.3 fF, but a3 and b3 carried 20 fF each.

Node a3 ran two stage pitches (28 um) back to the crossing, and the two twist lines crossed the n-tap side by side 0.4 um apart. The coupling between a3 and b3 alone was 5.6 fF.

The order was changed to a0 a3 a1 a2, so a3 lies next to a0, and the twist now crosses at the a3 and b3 stages with its two lines 3.3 um apart. Every ring node then carries 7.9 to 11.4 fF (commit ec5da39).
