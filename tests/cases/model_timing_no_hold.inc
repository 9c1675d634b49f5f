* Pixel timing without the hold clock
.param clock=50n
.param pixel_clocks=40
.param refresh_clock=5
.param transfer_clock=7
.param return_clock=38
.param edge_delay=10n
.param edge_time=20n
