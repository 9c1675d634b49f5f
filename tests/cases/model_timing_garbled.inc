* Pixel timing with a clock that is not a number
.param clock=fifty
.param pixel_clocks=40
.param refresh_clock=5
.param transfer_clock=7
.param hold_clock=37
.param return_clock=38
.param edge_delay=10n
.param edge_time=20n
