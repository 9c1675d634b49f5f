strongarm decision time, kickback and idle current

* the shunt keeps a step that lands on the trip point from stalling the timestep
.options method=gear reltol=1e-4 rshunt=1e12

* supplies, the comparator on its own
Vdd vdd 0 {vdd}
Vcmp vcmp 0 {vdd}
Vddd vddd 0 {vddd}

* comparator clock from the logic through its own shifter
Vclk clk_logic 0 PULSE(0 {vddd} 50n 1n 1n 49n 200n)
Rclk clk_logic clk_in 1k
Xclk vddd vdd 0 clk_in clk clk_b lsup

* vref through 1 kOhm with 2 pF, OTA output with its 47 pF
Vref vref 0 0.5
Rref vref inn 1k
Cref inn 0 2p
Vin ota 0 PULSE(0.5 0.5 150n 1n 1n 199n 400n)
Rout ota inp 100
Cout inp 0 47p

Xdut vcmp 0 clk inp inn outp outn strongarm
Xdownp vdd vddd 0 outp logic_p lsdn
Xdownn vdd vddd 0 outn logic_n lsdn
Cbridgep logic_p 0 10f
Cbridgen logic_n 0 10f

* hold the SR latch in one state for the operating point, which otherwise can settle balanced
.ic v(outp)=0 v(outn)={vdd}

.save v(vdd) v(vddd) v(clk) v(inn) v(outp) v(logic_p) i(Vcmp)

.control
* trip point by bisection, the input held between decisions
set low = 0.46
set high = 0.54
let step = 0
while step < 12
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter @vin[pulse] = [ $middle $middle 150e-9 1e-9 1e-9 199e-9 400e-9 ]
  tran 0.2n 300n
  let last = length(time) - 1
  if v(outp)[last] > v(vdd)[last]/2
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
  let step = step + 1
end
let trip = ($low + $high)/2
set trip = "$&trip"

* decisions alternating about the trip point: low, high, low, high
foreach overdrive 10 1
  let below = $trip - $overdrive/1000
  let above = $trip + $overdrive/1000
  alter @vin[pulse] = [ $&below $&above 150e-9 1e-9 1e-9 199e-9 400e-9 ]
  tran 0.1n 700n
  let half = v(vdd)[0]/2
  let half_logic = v(vddd)[0]/2
  meas tran clock_up when v(clk)=half rise=2 > /dev/null
  meas tran clock_down when v(clk)=half rise=3 > /dev/null
  meas tran out_up when v(outp)=half rise=1 td=200n > /dev/null
  meas tran out_down when v(outp)=half fall=1 td=400n > /dev/null
  meas tran logic_up when v(logic_p)=half_logic rise=1 td=200n > /dev/null
  meas tran logic_down when v(logic_p)=half_logic fall=1 td=400n > /dev/null
  let decide = max(out_up - clock_up, out_down - clock_down)*1e9
  let logic = max(logic_up - clock_up, logic_down - clock_down)*1e9
  echo "cmp_tdec_ns_od$overdrive = $&decide"
  echo "cmp_tlogic_ns_od$overdrive = $&logic"
  if $overdrive > 5
    let disturbance = (v(inn) - 0.5)*1000
    meas tran kick_up max disturbance from=200n to=300n > /dev/null
    meas tran kick_down min disturbance from=200n to=400n > /dev/null
    let kick_down = abs(kick_down)
    echo "cmp_kick_rise_mv = $&kick_up"
    echo "cmp_kick_fall_mv = $&kick_down"
  end
  let logic_supply = v(vddd)[0]
  set logic_supply = "$&logic_supply"
  destroy all
end

* idle supply current between decisions 2 us apart
alter @vclk[pulse] = [ 0 $logic_supply 50e-9 1e-9 1e-9 49e-9 2e-6 ]
tran 0.5n 4.05u
meas tran idle avg i(vcmp) from=3.5u to=4.0u > /dev/null
let idle = abs(idle)*1e9
echo "cmp_idle_na = $&idle"
meas tran average avg i(vcmp) from=2.0u to=4.0u > /dev/null
let average = abs(average)*1e6
echo "cmp_average_ua = $&average"
.endc
.end
