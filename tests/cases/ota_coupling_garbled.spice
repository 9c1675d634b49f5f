* ota_coupling check: a capacitor value that is no number, which must fail
.subckt ota vdd vss inp inn out vbp vcn vcnr vcpr rfsh rfsh_b fn fp
C1 inn out 0.05f
C3 rfsh inn 0.3x
C4 inn rfsh_b 0.7f
.ends
