# Ring supply contacts on the taps saved only 1 to 2 fF a node

With the channel layout of the ring kept, the vdd and vss contacts of the ring devices were joined to their tap strips in metal 1 instead of to channel tracks (commit 986fd0a). The wiring on the ring nodes fell from 25 to 41 fF to 24 to 39 fF. Keeping the metal-3 columns of the ring nodes 3.2 um apart instead of 0.8 um gave 23 to 38 fF and was not kept.

The supply tracks were a small part of the channel. The load came from every gate and drain rising to its track and from the metal-3 columns that join the two rows across the block, and neither change touched them.

The ring block was redrawn as compact stages whose channel holds only the ring lanes (commit ec5da39), which gives 8 to 11 fF a node.
