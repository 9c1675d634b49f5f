gribuf trim drift: the power-up trim at 27 C, then the offset at the code found at 27, 0 and 85 C
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vddd=1.2 ramp=100n vref_start=0 held_code=-1
.include $ROOT/benches/chip.inc

* The logic runs only in the search. Icarus cannot start again within one ngspice run, so the
* runs after it hold the logic's outputs at the code found, through the model that held_code picks.
.if (held_code < 0)
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p
.else
.include $ROOT/build/benches/held_logic.inc
.endif

* the bus is held dark through the whole power-up
vpix pix 0 0
.control
esave none
save out v(vref) ready xdut.cmp_clk code5 code4 code3 code2 code1 code0
* The search runs at 27 C at any corner: the trim at power-up, before the die warms.
option temp=27
let stop = ready_time + 2*clock
tran 25n $&stop uic
.include $ROOT/benches/trim.ctl
.include $ROOT/benches/trim_drift.ctl
.endc
.end
