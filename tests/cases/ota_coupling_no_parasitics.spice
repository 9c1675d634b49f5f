* ota_coupling check: an OTA netlist with no capacitor on inn, as from an extraction without
* parasitics, which must fail rather than read zero
.subckt ota vdd vss inp inn out vbp vcn vcnr vcpr rfsh rfsh_b fn fp
X0 x_n inn s_n s_n sg13_hv_pmos w=10u l=0.5u
C1 out vss 1p
C2 rfsh rfsh_b 5f
.ends
