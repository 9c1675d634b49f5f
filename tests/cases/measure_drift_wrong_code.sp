drift check: the held runs put code 21 on the code lines after a search to code 20, which must fail
.include $ROOT/benches/timing.inc
.param pre={sequencer_start + 2*period} post={sequencer_start + 8*period + transfer_clock*clock}
.param decisions=6 held_code=-1
.subckt sequencer_stand_in vddd
vcmp cmp_clk 0 pulse(0 {vddd} {sequencer_start + 2*period + compare_clock*clock} 1n 1n {clock - 1n} {period} {decisions})
rcmp cmp_clk 0 1meg
.ends
.param vddd=1.2
xdut vddd sequencer_stand_in
vvddd vddd 0 {vddd}
vref vref 0 0.5
vready ready 0 pwl(0 0 {ready_time} 0 {ready_time + 1n} {vddd})
.if (held_code < 0)
vout out 0 pwl(0 0.5 {pre - 100n} 0.5 {pre - 99n} 0.496 {pre} 0.496 {pre + 1n} 0.5
+ {post - 100n} 0.5 {post - 99n} 0.5003 {post} 0.5003 {post + 1n} 0.5)
vcode5 code5 0 0
vcode4 code4 0 {vddd}
vcode3 code3 0 0
vcode2 code2 0 {vddd}
vcode1 code1 0 0
vcode0 code0 0 0
.else
bout out 0 V = 0.5 + 1e-3*(0.3 + 0.02*(temper - 27))
vcode5 code5 0 0
vcode4 code4 0 {vddd}
vcode3 code3 0 0
vcode2 code2 0 {vddd}
vcode1 code1 0 0
vcode0 code0 0 {vddd}
.endif
.control
let stop = ready_time + 25n
tran 5n $&stop
.include $ROOT/benches/trim.ctl
.include $ROOT/benches/trim_drift.ctl
.endc
.end
