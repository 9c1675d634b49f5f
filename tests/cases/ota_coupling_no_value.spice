* ota_coupling check: a capacitor line cut short before its value, which must fail
.subckt ota vdd vss inp inn out vbp vcn vcnr vcpr rfsh rfsh_b fn fp
C1 inn out 0.05f
C3 rfsh inn
C4 inn rfsh_b 0.7f
.ends
