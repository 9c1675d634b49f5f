* shifter levels from the refresh-on operating point, for benches/shifter_hold.inc
op
set gcn_on = "$&v(xota.gcn)"
set gcp_on = "$&v(xota.gcp)"
alterparam gcn_held=$gcn_on
alterparam gcp_held=$gcp_on
