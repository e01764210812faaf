# Ring nodes loaded by their routing

The first layout placed the ring's nfets and pfets in separate blocks of four rows each and carried every net that left its row to a metal-3 column at the right-hand side of the cell. LVS matched, but the extracted ring nodes a0 to b3 carried 170 to 200 fF of wiring each, several times the gate and node-load capacitance that the schematic puts on them, so the ring would have run far below its schematic span.
Each ring node reached eight rows, and its metal-2 tracks ran the whole width of the cell to its column.

A ring stage and its keeper and node load now form one cluster, with the nfets under and the pfets flipped over one shared channel, and the output inverters form a second row of clusters in the same order. A net that joins channels of one block gets a short metal-3 column near its contacts instead of the right-hand column. The ring nodes came down to 36 to 66 fF. What is left is mostly the span between a stage and its mirrored partner, which the keepers join, and coupling to the pbias, nbias and en tracks that run along the ring.
