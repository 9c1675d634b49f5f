* The logic's share of the supply power, in a run of its own with logic=1
alterparam logic=1
reset
save vddd vlogic#branch logic_rfsh

* This run alone takes reltol 1e-3, which saves about 40 % of its time and moves the figure by
* 0.3 %. Its step is held to 0.5 ns, because with the deck's 2 ns runs stopped on a clock edge
* with a timestep too small.
set deck_reltol = $reltol
option reltol=1e-3
tran 2n $&logic_stop 0 0.5n uic
option reltol=$deck_reltol
alterparam logic=0

* share over whole clocks, from the first rise of rfsh once the sequencer runs
meas tran logic_start when v(logic_rfsh)=$&logic_threshold rise=1 td=$&logic_release
let logic_end = logic_start + logic_clocks * clock
let logic = v(vddd) * vlogic#branch
meas tran p_logic_avg avg logic from=$&logic_start to=$&logic_end
let p_logic_uw = p_logic_avg * 1e6
print p_logic_uw
set logic_uw = $&p_logic_uw
