* strongarm: estimated internal wire loads at 0.1 fF a micrometre, for a 40 x 40 um cell; gone
* once the cell is drawn
* each pair of differential nodes is loaded alike
cwtail tail vss 2f
cwclkb clk_b vss 3f
cwdrainp drain_p vss 2f
cwdrainn drain_n vss 2f
cwdecp dec_p vss 3f
cwdecn dec_n vss 3f
cwsrp sr_p vss 1f
cwsrn sr_n vss 1f
cwoutpin outp vss 2f
cwoutnin outn vss 2f
