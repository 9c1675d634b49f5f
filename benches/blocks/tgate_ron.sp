tgate on-resistance of S_rst, S_sel and S_trim

Vdd vdd 0 {vdd}

* gate levels from the shifters, held static
Von on 0 {vdd}
Ron on gate_on 1k
Voff off 0 0
Roff off gate_off 1k

* common level, with a 1 mV difference across the switch under test
Vcm cm 0 0.5
Vrst out_rst cm 1m
Vsel bus_sel cm 1m
Vtrim vref_trim cm 1m

Xrst vdd 0 out_rst cm cm cm gate_on gate_off gate_off gate_on gate_off gate_on tgate
Xsel vdd 0 cm cm bus_sel cm gate_off gate_on gate_on gate_off gate_off gate_on tgate
Xtrim vdd 0 cm cm cm vref_trim gate_off gate_on gate_off gate_on gate_on gate_off tgate

.control
dc vcm 0.3 2.5 0.01
let r_rst = -1m/i(vrst)
let r_sel = -1m/i(vsel)
let r_trim = -1m/i(vtrim)
meas dc ron_rst_ohm find r_rst when v(cm)=0.5
meas dc ron_sel_ohm find r_sel when v(cm)=0.5
meas dc ron_trim_ohm find r_trim when v(cm)=0.5
meas dc ron_rst_peak_ohm max r_rst
meas dc ron_sel_peak_ohm max r_sel
.endc
.end
