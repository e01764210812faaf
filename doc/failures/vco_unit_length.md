# Coarse units limited to l 8

Coarse units of w 2 and l 48 (0.7 uA, about 0.2% current sigma) ran in decks that load the kit's binned library, but every signoff run stopped with "could not find a valid modelname" for the unit diode. The signoff header loads the continuous models under libs.tech/combined, whose nfet_01v8 bins end at l 8.
The units were cut to w 2, l 8, which keeps the diode width and density but gives a unit sigma near 0.8% from the kit's vth0 term (3.4 mV um over the square root of the area) at a gm/Id near 9. The 01111 to 10000 carry then has a 3-sigma error near 13% of a step instead of 3%.
Series stacks of l 8 devices reach the area, at one instance a device a group. Quick decks must load the same continuous models as signoff, because the two model sets differ.
