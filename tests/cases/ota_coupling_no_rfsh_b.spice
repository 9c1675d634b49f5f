* ota_coupling check: the OTA has no net rfsh_b, which must fail
.subckt ota vdd vss inp inn out vbp vcn vcnr vcpr rfsh fn fp
C1 inn out 0.05f
C3 rfsh inn 0.3f
.ends
