# Pass-gate flip-flops in the lean quantizer

The first lean quantizer used transmission-gate master-slave flip-flops for the fs/4 reference counter and for the previous sample. In the side-by-side run against the kit-cell quantizer at ff (1.89 V, 100 C), the counter's output changed only 7 ps after the next flip-flop's clock crossed mid-rail, which is a race, and the previous-sample flip-flop's storage node was pulled to 0.34 V at the falling clock edge.

Every flip-flop of the quantizer is now a clocked-inverter master-slave with both outputs. Each stage inverts, and the clock devices of the two stages overlap in one polarity only, so data cannot race through while clk and its complement cross. The same comparison then matched bit for bit at tt, ss and ff, and the flip-flops close about 160 ps (ff) and 290 ps (ss) before the sampler outputs can change.

The storage nodes are dynamic for half a clock (10 ns), so the quantizer needs a running clock. At ff 100 C high nodes stayed at or above 1.88 V and low nodes at or below 0.14 V after each 10 ns hold.
