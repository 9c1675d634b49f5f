settle check: an RC step of known settling and return, and known peak currents each way
* out follows src through 1 kOhm into 47 pF (tau 47 ns). src steps by 2 V from 0.5 V at step_at
* and falls from 2.5 V to 0 V at reset_at, each in 1 ns. After a ramp of Tr the error is
* V (tau/Tr) (exp(Tr/tau) - 1) exp(-t/tau) from the ramp's start, which reaches 1 mV at 357.74 ns
* (2 mV, a band of 0.1%, at 325.17 ns) and 0.5 mV of the fall at 400.81 ns. The current peaks at
* the ramp's end, V C (1 - exp(-Tr/tau))/Tr: 1.9789 mA up and 2.4736 mA down.
.csparam step_at=1u settled_at=3u reset_at=4u returned_at=6u
vsrc src 0 pwl(0 0.5 1u 0.5 1.001u 2.5 4u 2.5 4.001u 0)
rdrive src out 1k
cload out 0 47p
.control
save out @cload[i]
tran 0.1n 6.1u
.include $ROOT/benches/settle.ctl
.endc
.end
