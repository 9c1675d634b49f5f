* gribuf_core as gribuf_core_probe, from tests/cases/probe_core.spice
.subckt gribuf_core_probe vdd vddd vss ibias vref bus out rst sel rfsh trim cmp_clk half
+ code5 code4 code3 code2 code1 code0 cmp
+ probe_load sum
xbias vdd vss ibias vbp vcn vcnr vcpr iref bias
xota vdd vss vref probe_load out vbp vcn vcnr vcpr rfsh_h rfsh_hb fn fp ota
cwsum sum vss 100f
.ends gribuf_core_probe
