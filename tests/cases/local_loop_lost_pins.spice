* the gain device has lost two of its pins
.subckt ota vdd vss inn vbp
XMNCOPY w_n x_n vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMNREF w_n vbp vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
XMNGAIN v_n w_n sg13_hv_nmos w=1u l=1u ng=1 m=1
XMNDIODE v_n v_n vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends ota
