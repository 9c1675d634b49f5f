* tgate: estimated internal wire loads at 0.1 fF a micrometre, for a 50 x 40 um cell; gone once
* the cell is drawn
cwsumin sum vss 3f
cwbusin bus vss 2f
cwoutin out vss 2f
cwvrefin vref vss 1f
cwtrimgate trim_gate vss 1f
