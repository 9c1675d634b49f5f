* ota_coupling check: known capacitors on inn, out and the refresh lines
* inn-out is a parallel pair given in both orders (0.05 fF + 30 aF = 0.08 fF), rfsh-inn is
* 0.3 fF and inn-rfsh_b 0.7 fF, and all capacitors on inn add to 21.08 fF. The cell before
* ota must not count, nor the cap_cmim instance.
.subckt other inn out
C1 inn out 5f
.ends
.subckt ota vdd vss inp inn out vbp vcn vcnr vcpr rfsh rfsh_b
+ fn fp
X0 out gcp opc vdd sg13_hv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=1u
X1 inn vss cap_cmim l=5u w=5u
C1 inn out 0.05f
C2 out inn 30e-18
C3 rfsh inn 0.3f
C4 inn rfsh_b 0.7fF
C5 inn vss 20f
C6 rfsh rfsh_b 5f
C7 out vss 1p $ **FLOATING
.ends
