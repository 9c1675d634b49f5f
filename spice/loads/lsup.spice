* lsup: estimated internal wire loads at 0.1 fF a micrometre, for a 20 x 12 um cell; gone once
* the cell is drawn
cwinb in_b vss 1f
cwlat lat vss 1.5f
cwlatb lat_b vss 1.5f
cwdrive drive vss 1f
cwdriveb drive_b vss 1f
