# Ring nodes still carry 25 to 41 fF after reordering the clusters

The ring block was reordered so that a ring node's terminals lie within one short cluster. The output inverters' source and sink devices and the output loads moved to a cluster of their own past the four stages, and the ring nodes were given the channel tracks next to the devices. The extracted wiring on the ring nodes fell only from 28 to 50 fF to 25 to 41 fF, against a target of about 8 fF.
The track spans were not the main load. Each ring node still rises from every gate and drain to a metal-2 track in the channel and joins its tracks through a metal-3 column that runs the full height of the ring block (about 55 um), next to the partner node's column. The column pair alone gives 4 to 7 fF of coupling between a and b nodes, and the channel holds every bias, supply and phase net of the row, so it stays tall.
The reordering is kept. The fix needs the stages drawn as compact cells of their own: the starved stack on shared diffusion with one vertical gate for pull and push, drains joined in metal 1 without a channel, and the keeper's input brought straight across the n-tap from the facing stage. Reordering the clusters with the output devices left in place (ring lanes only) gave 27 to 51 fF, so the two changes were needed together.

vco_tune on the extracted netlist at tt gave f_max_mhz 6.99 (6.64 before), f_min_mhz 0 and max_step_pct 0.79, against 15.65, 9.31 and about 1.6 on the schematic.
