* gribuf_core with the whole-buffer bench's supplies, bias, reference, pixel capacitor and load.
* A deck drives the core's logic inputs and the pixel capacitor's far plate on node pix.
.options klu

* supplies from discharged nodes, bias current and reference
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})
ibias vdd ibias 10u
vref vref_src 0 0.5
rref vref_src vref 50
* The reference's filter starts charged, because the first pixel comes 2 us after power-up.
cref vref 0 10n ic=0.5

* pixel capacitor, driven through 1 kOhm
rpix pix drive 1k
xpixel bus drive cap_cmim w=36.5u l=36.5u m=1

xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core
cload out 0 47p
