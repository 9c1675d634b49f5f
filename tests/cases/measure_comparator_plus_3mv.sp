comparator check: an ideal comparator whose outp is high once inp is 3 mV above inn
.param offset=3m
vdd vdd 0 3.3
vin inp 0 0.5
vinn inn 0 0.5
bcmp outp 0 v = v(inp) - v(inn) > {offset} ? v(vdd) : 0
rcmp outp 0 1meg
.control
.include $ROOT/benches/comparator.ctl
.endc
.end
