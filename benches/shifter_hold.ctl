* shifter levels from the refresh-on operating point, for benches/shifter_hold.inc
op
set gcn_on = "$&v(xdut.xota.gcn)"
set gcp_on = "$&v(xdut.xota.gcp)"
alterparam gcn_held=$gcn_on
alterparam gcp_held=$gcp_on
