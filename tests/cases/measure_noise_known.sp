noise sum check: two runs of known resistor noise at 85 C, with kT/C and the reset gain
* Output noise of 1 kOhm || 1 kOhm, 4kT 500 Ohm over the band: 9.9441 uV from 1 kHz to 10 MHz and
* 31.448 uV to 100 MHz. The second times 2.75/2 is 43.240 uV, kT/C of 4.75 pF seen through 2 pF
* is 76.629 uV, and the sum in quadrature 88.547 uV.
.temp 85
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg noisy=0
.control
op
set temp_c = $&v(temp_c)
noise v(out) vin dec 20 1k 10meg
let integrating_uv = onoise_total*1e6
set integrating_uv = $&integrating_uv
noise v(out) vin dec 20 1k 100meg
let reset_uv = onoise_total*1e6
set reset_uv = $&reset_uv
.include $ROOT/benches/noise_sum.ctl
.endc
.end
