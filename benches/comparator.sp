gribuf comparator: input offset of the StrongARM by bisection, one mismatch sample a run
.lib cornerMOShv.lib mos_tt
.include $ROOT/build/xschem/strongarm.spice
.include $ROOT/build/xschem/lsup.spice
.include $ROOT/build/xschem/lsdn.spice

.param vdd=3.3 vddd=1.2
* the shunt keeps a step that lands on the trip point from stalling the timestep
.options method=gear reltol=1e-4 rshunt=1e12

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* comparator clock from the logic through its own shifter
Vclk clk_logic 0 PULSE(0 {vddd} 50n 1n 1n 49n 200n)
Rclk clk_logic clk_in 1k
Xclk vddd vdd 0 clk_in clk clk_b lsup

* vref through 1 kOhm with 2 pF, OTA output with its 47 pF
Vref vref 0 0.5
Rref vref inn 1k
Cref inn 0 2p
Vin ota 0 0.5
Rout ota inp 100
Cout inp 0 47p

Xdut vdd 0 clk inp inn outp outn strongarm
Xdownp vdd vddd 0 outp logic_p lsdn
Xdownn vdd vddd 0 outn logic_n lsdn
Cbridgep logic_p 0 10f
Cbridgen logic_n 0 10f

* hold the SR latch in one state for the operating point, which otherwise can settle balanced
.ic v(outp)=0 v(outn)={vdd}

.save v(outp) v(vdd)

.control
.include $ROOT/benches/comparator.ctl
.endc
.end
