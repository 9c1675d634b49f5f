* The sequencer on the kit's standard cells beside the core, for the power deck
* The deck includes spice/leaf_cells.spice, with the kit's cells, and benches/timing.inc first.
.include $ROOT/build/logic/gribuf_ctrl.spice

* The logic is only instantiated while logic=1, in a short run of its own ahead of the deck's
* runs. Its 1700 transistors make every time step about eight times as long even when it is idle,
* so it is left out of the core's runs, and its share is added to their figure.
.param logic=0
.param logic_release={release}
.param logic_clocks=8
.csparam logic_clocks={logic_clocks}
.csparam logic_stop={sequencer_start + (logic_clocks + 1)*clock}
.csparam logic_threshold={vddd/2}
.csparam logic_release={logic_release}

.if (logic == 1)
vlogic vddd logic_vddd 0
xlogic logic_vddd 0 logic_clk logic_rst_n logic_cmp logic_rst logic_sel logic_rfsh logic_trim logic_cmp_clk
+ logic_half logic_sample logic_ready logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0
+ gribuf_ctrl

* The clock driver and the output loads are kit cells on a copy of vddd, kept out of the figure.
* The driver is the cell that the flow assumes at the ports, and each load is the buffer in front
* of a level shifter (sample and ready get the same), whose share the core's runs hold.
eports ports_vddd 0 vddd 0 1
xclock logic_clk logic_pulse ports_vddd 0 sg13g2_buf_4

* The clock starts after the supply ramp, on the whole-chip decks' edges, so the sequencer starts
* at sequencer_start. While the supply ramps the logic's nodes sit near half supply, and a clock
* edge there once stopped the run with a timestep too small.
vclock logic_pulse 0 pulse(0 {vddd} {clock/2 + 2*clock} 0.5n 0.5n {clock/2 - 0.5n} {clock})

* reset released once the supplies are up, and the comparator held low
vlogicrstn logic_rst_n 0 pwl(0 0 {logic_release} 0 {logic_release + 1n} {vddd})
vlogiccmp logic_cmp 0 0

* output loads
xload_rst load_rst logic_rst ports_vddd 0 sg13g2_buf_1
xload_sel load_sel logic_sel ports_vddd 0 sg13g2_buf_1
xload_rfsh load_rfsh logic_rfsh ports_vddd 0 sg13g2_buf_1
xload_trim load_trim logic_trim ports_vddd 0 sg13g2_buf_1
xload_cmp_clk load_cmp_clk logic_cmp_clk ports_vddd 0 sg13g2_buf_1
xload_half load_half logic_half ports_vddd 0 sg13g2_buf_1
xload_sample load_sample logic_sample ports_vddd 0 sg13g2_buf_1
xload_ready load_ready logic_ready ports_vddd 0 sg13g2_buf_1
xload_code5 load_code5 logic_code5 ports_vddd 0 sg13g2_buf_1
xload_code4 load_code4 logic_code4 ports_vddd 0 sg13g2_buf_1
xload_code3 load_code3 logic_code3 ports_vddd 0 sg13g2_buf_1
xload_code2 load_code2 logic_code2 ports_vddd 0 sg13g2_buf_1
xload_code1 load_code1 logic_code1 ports_vddd 0 sg13g2_buf_1
xload_code0 load_code0 logic_code0 ports_vddd 0 sg13g2_buf_1
.endif

.control
.include $ROOT/benches/logic_power.ctl
.endc
