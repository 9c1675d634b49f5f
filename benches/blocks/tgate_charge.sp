tgate charge left on sum by S_rst and S_sel, and leakage at the bus edge

.param cs=0.8p cl=47p
.csparam cs={cs}
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vref vref_source 0 0.5
Rref vref_source vref 1k
Cref vref 0 2p
Von on 0 {vdd}
Voff off 0 0

* shifter outputs, S_rst opens at 100 ns and S_sel at 300 ns
Vrst rst_source 0 PWL(0 {vdd} 100n {vdd} 101.5n 0)
Vrstb rstb_source 0 PWL(0 0 100n 0 101.5n {vdd})
Vsel sel_source 0 PWL(0 {vdd} 300n {vdd} 301.5n 0)
Vselb selb_source 0 PWL(0 0 300n 0 301.5n {vdd})
Rrst rst_source rst 1k
Rrstb rstb_source rst_b 1k
Rsel sel_source sel 1k
Rselb selb_source sel_b 1k

* Summing node with Cs, which stands for the OTA's input and the wiring, Cf to out and the pixel
* capacitor on the bus, both the kit's MIM unit as in the core
Xdut vdd 0 out sum bus vref rst rst_b sel sel_b off on tgate
Csum sum 0 {cs}
Xcf sum out cap_cmim w=36.5u l=36.5u m=1
Cload out 0 {cl}
Rhold out vref_source 100Meg
Xpixel bus drive cap_cmim w=36.5u l=36.5u m=1
Rdrive drive bus_source 1k
Vbus bus_source 0 0.5

* one more MIM unit on a 1 V/us ramp, whose current gives the unit's capacitance at this corner
Vunit unit_source 0 pwl(0 0 700n 0.7)
Xunit unit_source 0 cap_cmim w=36.5u l=36.5u m=1

* Bus edge dip with S_rst and S_trim off, out at 2.5 V and at 0.5 V. The readout deck prints the
* summing node's deepest dip, which is -0.303 V at slow, -0.292 V at tt and -0.284 V at fast (a
* sign-off run, extracted OTA), so the dip here is held a little deeper than any of them.
Vdip dip_source 0 PWL(0 0.5 500n 0.5 510n -0.33 560n -0.33 570n 0.5)
Vsense_sum_high dip_source sum_high 0
Vsense_bus_high dip_source bus_high 0
Vsense_sum_low dip_source sum_low 0
Vsense_bus_low dip_source bus_low 0
Vout_high out_high 0 2.5
Vout_low out_low 0 0.5
Xleak_high vdd 0 out_high sum_high bus_high vref off on on off off on tgate
Xleak_low vdd 0 out_low sum_low bus_low vref off on on off off on tgate

.save v(sum) v(out) v(bus) v(drive) i(vunit) i(vsense_sum_high) i(vsense_bus_high) i(vsense_sum_low) i(vsense_bus_low)

.control
tran 0.05n 700n

* charge on the summing node, from the caps around it
meas tran sum_0 find v(sum) at=95n
meas tran out_0 find v(out) at=95n
meas tran bus_0 find v(bus) at=95n
meas tran drive_0 find v(drive) at=95n
meas tran sum_1 find v(sum) at=250n
meas tran out_1 find v(out) at=250n
meas tran bus_1 find v(bus) at=250n
meas tran drive_1 find v(drive) at=250n
meas tran sum_2 find v(sum) at=450n
meas tran out_2 find v(out) at=450n
meas tran unit_current avg i(vunit) from=100n to=600n
let cf = abs(unit_current)/1e6
let ci = cf
let cmim_pf = cf*1e12
echo "cmim_pf = $&cmim_pf"
let q_rst_fc = 1e15*(cs*(sum_1 - sum_0) + cf*((sum_1 - sum_0) - (out_1 - out_0)) + ci*((bus_1 - bus_0) - (drive_1 - drive_0)))
let q_sel_fc = 1e15*(cs*(sum_2 - sum_1) + cf*((sum_2 - sum_1) - (out_2 - out_1)))
echo "q_rst_fc = $&q_rst_fc"
echo "q_sel_fc = $&q_sel_fc"

* leakage over the dip
* The integral covers the whole dip, so the charge on the cell's own capacitance cancels and only conduction is left.
let i_high = i(vsense_sum_high) + i(vsense_bus_high)
let i_low = i(vsense_sum_low) + i(vsense_bus_low)
meas tran charge_high integ i_high from=495n to=580n
meas tran charge_low integ i_low from=495n to=580n
let q_leak_high_fc = abs(charge_high)*1e15
let q_leak_low_fc = abs(charge_low)*1e15
let q_leak_fc = max(q_leak_high_fc, q_leak_low_fc)
echo "q_leak_high_fc = $&q_leak_high_fc"
echo "q_leak_low_fc = $&q_leak_low_fc"
echo "q_leak_fc = $&q_leak_fc"
.endc
.end
