lsdn propagation delay and idle current

.options method=gear reltol=1e-4

* supplies, each with its own source for the idle current
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* comparator latch output: 1 kOhm with 2 ns edges, high for 1 us
Vlatch latch 0 PULSE(0 {vdd} 50n 2n 2n 998n 2u)
Rlatch latch in 1k

* adc_bridge input
Xdut vdd vddd 0 in out lsdn
Cout out 0 10f

.save v(in) v(out) v(vdd) v(vddd) i(Vdd) i(Vddd)

.control
tran 0.02n 2.05u
let half = v(vdd)[0]/2
let half_out = v(vddd)[0]/2
meas tran in_up when v(in)=half rise=1 > /dev/null
meas tran in_down when v(in)=half fall=1 > /dev/null
meas tran out_up when v(out)=half_out rise=1 > /dev/null
meas tran out_down when v(out)=half_out fall=1 > /dev/null
let tpd_rise = (out_up - in_up)*1e9
let tpd_fall = (out_down - in_down)*1e9
echo "lsdn_tpd_rise_ns = $&tpd_rise"
echo "lsdn_tpd_fall_ns = $&tpd_fall"

* idle current from both supplies, input high and then low
meas tran high_vdd avg i(vdd) from=0.8u to=1.0u > /dev/null
meas tran high_vddd avg i(vddd) from=0.8u to=1.0u > /dev/null
meas tran low_vdd avg i(vdd) from=1.8u to=2.0u > /dev/null
meas tran low_vddd avg i(vddd) from=1.8u to=2.0u > /dev/null
let idle = max(abs(high_vdd) + abs(high_vddd), abs(low_vdd) + abs(low_vddd))*1e9
echo "lsdn_idle_na = $&idle"
.endc
.end
