* lsdn: estimated internal wire loads at 0.1 fF a micrometre, for a 10 x 10 um cell; gone once
* the cell is drawn
cwinb in_b vss 1f
cwoutin out vss 1f
