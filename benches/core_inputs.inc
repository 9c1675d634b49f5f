* gribuf_core's logic inputs held at vddd levels for .op, .ac and .noise, with the far plate at 0 V
* S_sel is on, S_trim and the comparator clock are off, and the code is 32 without the half step.
* A deck sets rst_on and rfsh_on.
vrst rst 0 {vddd*rst_on}
vsel sel 0 {vddd}
vrfsh rfsh 0 {vddd*rfsh_on}
vtrim trim 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vcode5 code5 0 {vddd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vpix pix 0 0
