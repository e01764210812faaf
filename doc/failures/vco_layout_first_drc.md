# First DRC run of the VCO layout

LVS matched on the first extraction, and DRC found five kinds of error, all in shapes drawn once by the script.

| Rule | Cause | Fix |
|---|---|---|
| capm.2b, capm.11 (KLayout, Magic) | MIM bottom plates 1.0 um apart, and the top plate's metal-3 landing 1.1 um from the next capm | bottom plates 1.2 um apart, channel 1.5 um above the plates |
| m1.5, met1.4 | metal 1 on the tap strips and resistor heads met the contacts by 0.04 um on adjacent sides | 0.06 um on the long sides |
| m2.5 | metal-2 landing of the supply via 0.075 um on every side | 0.125 um along the landing |
| m3.4 | metal-3 landing under a MIM top-plate via 0.05 um beyond via2 | 0.1 um |
| psdm.1 | the resistors' p implant 0.18 um from the guard ring's | ring side 1.2 um past the widest row |

The KLayout deck calls the MIM bottom-plate spacing capm.2b (1.2 um), which the kit's Magic rules give as 1.34 um from a capm to unrelated metal 3.
