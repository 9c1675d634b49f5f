* With the refresh off, the shifter nodes reach their DC level only through the switches' leakage,
* so the operating point converged only through the transient fallback, and to the leakage
* balance rather than to what the refresh left. For that case we hold each node at its
* refresh-on level through 1 MH, which is a short for the operating point and above 6 GOhm
* from 1 kHz up, far above the 5.4 pF shifter's own impedance. The deck sets rfsh_on, and
* benches/shifter_hold.ctl sets the levels from a refresh-on operating point.
.param gcn_held=0 gcp_held=0
.if (rfsh_on == 0)
vheldn heldn 0 {gcn_held}
lheldn heldn xdut.xota.gcn 1meg
vheldp heldp 0 {gcp_held}
lheldp heldp xdut.xota.gcp 1meg
.endif
