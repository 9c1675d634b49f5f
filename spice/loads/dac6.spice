* dac6: estimated internal wire loads at 0.1 fF a micrometre, for a 90 x 70 um array of 72 units
* with the steering pairs beside them; gone once the cell is drawn
* the units' gate line across the array, and the folding lines along the steering pairs
cwirefin iref vss 20f
cwfnin fn vss 10f
cwfpin fp vss 10f
* each bit's tail joins its units, so it grows with the bit
cwtail5 tail5 vss 15f
cwtail4 tail4 vss 8f
cwtail3 tail3 vss 4f
cwtail2 tail2 vss 2f
cwtail1 tail1 vss 1f
cwtail0 tail0 vss 1f
cwhalftail half_tail vss 1f
