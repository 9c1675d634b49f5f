* Whole-buffer testbench around gribuf: supplies from discharged nodes, bias current, reference,
* clock, reset, the pixel capacitor and the 47 pF load. A deck sets ramp and release and drives
* the pixel capacitor's far plate on node pix.
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.include $ROOT/spice/gribuf.spice

* Every node starts discharged and the supplies ramp up, because the logic begins with all switches open
* and the summing node then has no DC path for an operating point.
.options method=gear reltol=1e-4
* KLU runs these decks about a tenth faster than the sparse solver, to the same figures.
.options klu

* supplies, bias current and reference
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddd vddd 0 pwl(0 0 {ramp} {vddd})
ibias vdd ibias 10u
vref vref_src 0 0.5
rref vref_src vref 50
cref vref 0 10n

* clock, and a reset asserted once the supplies are up, because Icarus misses a reset already low at time zero
* The clock is a sine that crosses vddd/2 rising at 25.5 ns, where the logic's input bridge squares
* it. A pulse source's corners made the solver restart at every clock edge, which cost a quarter
* of every whole-chip run, and the clock drives nothing but the logic.
vclk clk 0 sin({vddd/2} {vddd/2} 20meg 0 0 176.4)
vrstn rst_n 0 pwl(0 {vddd} 150n {vddd} 151n 0 {release} 0 {release + 1e-9} {vddd})

* pixel capacitor, driven through 1 kOhm
rpix pix drive 1k
xpixel bus drive cap_cmim w=36.5u l=36.5u m=1
* the pixel multiplexer holds the bus plate near the dark level through its own leakage
rbushold bus vref 1g

xdut vdd vddd 0 ibias vref bus out clk rst_n sample ready code5 code4 code3 code2 code1 code0 gribuf
cload out 0 47p
