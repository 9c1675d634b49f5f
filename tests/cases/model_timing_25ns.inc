* Pixel timing with a 25 ns clock, 20 clocks a pixel and a 5 ns bus edge 15 ns long
.param clock=25n
.param pixel_clocks=20
.param refresh_clock=3 transfer_clock=4
.param hold_clock=17
.param return_clock=18
.param edge_delay=5n edge_time=15n
.param period={pixel_clocks*clock}
