* bias: estimated internal wire loads at 0.1 fF a micrometre, for a 60 x 80 um cell with the
* mirrors in rows; gone once the cell is drawn
* the input mirror's gate line runs along every NMOS row
cwvb0 vb0 vss 10f
cwn1 n1 vss 2f
cwn3 n3 vss 2f
cwgdac gdac vss 2f
cwrh rh vss 1f
cwrp rp vss 1f
cwc1 c1 vss 1f
cwr1 r1 vss 1f
cwq1 q1 vss 1f
cwq2 q2 vss 1f
* the cascode gate line and the PMOS reference line across the cell
cwibias ibias vss 6f
cwvbpin vbp vss 6f
