* an N cell as a layout extraction writes it: flat, devices renumbered, the gain device in two
* fingers (the second with drain and source swapped), and wire capacitance on the nets

.subckt ota vdd vss inp inn vbp fn
X0 v_n w_n vss vss sg13_hv_nmos w=0.5u l=1u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
X1 vss w_n v_n vss sg13_hv_nmos w=0.5u l=1u ng=1
+ ad=0.17p as=0.17p pd=1.68u ps=1.68u
X2 w_n x_n vss vss sg13_hv_nmos w=2u l=2u ng=1
X3 w_n vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1
X4 mon w_n vss vss sg13_hv_nmos w=1u l=1u ng=1
X5 v_n v_n vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
X6 s_n v_n vdd vdd sg13_hv_pmos w=16u l=0.5u ng=4
X7 x_n inn s_n s_n sg13_hv_pmos w=120u l=0.5u ng=1
X8 fn inp s_n s_n sg13_hv_pmos w=120u l=0.5u ng=1
X9 x_n x_n vss vss sg13_hv_nmos w=8u l=2u ng=1
X10 w_n vss cap_cmim w=5u l=5u
C0 w_n vss 1.21f
C1 v_n vss 0.83f
C2 w_n v_n 0.27f
C3 mon vss 0.5f
.ends
