* Whole-buffer testbench around gribuf: the fixture, clock, reset and the gribuf instance. A deck
* sets ramp and vref_start for the fixture and drives the pixel capacitor's far plate on node pix.
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.include $ROOT/spice/gribuf.spice
.include $ROOT/benches/timing.inc
.include $ROOT/benches/fixture.inc

* Every node starts discharged and the supplies ramp up, because the logic begins with all switches open
* and the summing node then has no DC path for an operating point.
.options method=gear reltol=1e-4
* KLU runs these decks about a tenth faster than the sparse solver, to the same figures.
.options klu

* The logic's XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit. We keep 7,
* which takes a quarter to nearly half of the time points off these decks (design notes). Every
* deck that includes this file gets the setting from this control block, which runs before its own.
.control
set xtrtol=7
.endc

* clock, and a reset asserted once the supplies are up, because Icarus misses a reset already low at time zero
* The clock is a sine that crosses vddd/2 rising half a nanosecond after each clock edge, where the
* logic's input bridge squares it. A pulse source's corners made the solver restart at every clock
* edge, which cost a quarter of every whole-chip run, and the clock drives nothing but the logic.
vclk clk 0 sin({vddd/2} {vddd/2} {1/clock} 0 0 {360*(1 - (clock_edge + 0.5n)/clock)})
vrstn rst_n 0 pwl(0 {vddd} 150n {vddd} 151n 0 {release} 0 {release + 1n} {vddd})

* the pixel multiplexer holds the bus plate near the dark level through its own leakage
rbushold bus vref 1g

xdut vdd vddd 0 ibias vref bus out clk rst_n sample ready code5 code4 code3 code2 code1 code0 gribuf
