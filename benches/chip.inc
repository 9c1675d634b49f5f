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
vclk clk 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
vrstn rst_n 0 pwl(0 {vddd} 150n {vddd} 151n 0 {release} 0 {release + 1e-9} {vddd})

* pixel capacitor, driven through 1 kOhm
rpix pix drive 1k
xpixel bus drive cap_cmim w=36.5u l=36.5u m=1
* the pixel multiplexer holds the bus plate near the dark level through its own leakage
rbushold bus vref 1g

xdut vdd vddd 0 ibias vref bus out clk rst_n sample ready code5 code4 code3 code2 code1 code0 gribuf
cload out 0 47p
