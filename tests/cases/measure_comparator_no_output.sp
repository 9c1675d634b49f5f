comparator check: the comparator's output named out, not outp, which must fail
vdd vdd 0 3.3
vin inp 0 0.5
vinn inn 0 0.5
bcmp out 0 v = v(inp) - v(inn) > 3m ? v(vdd) : 0
rcmp out 0 1meg
.control
.include $ROOT/benches/comparator.ctl
.endc
.end
