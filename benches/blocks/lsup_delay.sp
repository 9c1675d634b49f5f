lsup propagation delay, phase gap and idle current

.options method=gear reltol=1e-4

* supplies, each with its own source for the idle current
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* logic output through 1 kOhm with 1 ns edges, high for 1 us
Vlogic logic 0 PULSE(0 {vddd} 50n 1n 1n 999n 2u)
Rlogic logic in 1k

* switch gates on both phases
Xdut vddd vdd 0 in out out_b lsup
Cout out 0 150f
Cout_b out_b 0 150f

.save v(in) v(out) v(out_b) v(vdd) v(vddd) i(Vdd) i(Vddd)

.control
tran 0.02n 2.05u
let half = v(vdd)[0]/2
let half_in = v(vddd)[0]/2
meas tran in_up when v(in)=half_in rise=1 > /dev/null
meas tran in_down when v(in)=half_in fall=1 > /dev/null
meas tran out_up when v(out)=half rise=1 > /dev/null
meas tran out_down when v(out)=half fall=1 > /dev/null
meas tran out_b_up when v(out_b)=half rise=1 td=100n > /dev/null
meas tran out_b_down when v(out_b)=half fall=1 > /dev/null

* each input edge waits for the later of its two outputs
let rise = max(out_up, out_b_down) - in_up
let fall = max(out_down, out_b_up) - in_down
let tpd_rise = rise*1e9
let tpd_fall = fall*1e9
echo "lsup_tpd_rise_ns = $&tpd_rise"
echo "lsup_tpd_fall_ns = $&tpd_fall"

* positive gap: the falling phase has crossed before the rising one
let gap = min(out_up - out_b_down, out_b_up - out_down)*1e9
echo "lsup_gap_ns = $&gap"

* idle current from both supplies, input high and then low
meas tran high_vdd avg i(vdd) from=0.8u to=1.0u > /dev/null
meas tran high_vddd avg i(vddd) from=0.8u to=1.0u > /dev/null
meas tran low_vdd avg i(vdd) from=1.8u to=2.0u > /dev/null
meas tran low_vddd avg i(vddd) from=1.8u to=2.0u > /dev/null
let idle = max(abs(high_vdd) + abs(high_vddd), abs(low_vdd) + abs(low_vddd))*1e9
echo "lsup_idle_na = $&idle"
.endc
.end
