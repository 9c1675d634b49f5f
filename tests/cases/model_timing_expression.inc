* Pixel timing with the hold clock as an expression, which the model bench does not evaluate
.param clock=50n
.param pixel_clocks=40
.param refresh_clock=5
.param transfer_clock=7
.param hold_clock={pixel_clocks-3}
.param return_clock=38
.param edge_delay=10n
.param edge_time=20n
