* A gribuf_core of two blocks with the OTA's line as the core has it, for the main loop's copy

.subckt gribuf_core vdd vddd vss ibias vref bus out rst sel rfsh trim cmp_clk half
+ code5 code4 code3 code2 code1 code0 cmp
xbias vdd vss ibias vbp vcn vcnr vcpr iref bias
xota vdd vss vref sum out vbp vcn vcnr vcpr rfsh_h rfsh_hb fn fp ota
cwsum sum vss 100f
.ends gribuf_core
