* Pixel timing as the sequencer runs it, for every deck and the model bench
* The clock numbers are those of rtl/gribuf_ctrl.sv, and the clock that of flow/constraint.sdc,
* which tests/timing_test.sh holds them to.
.param clock=50n
.param pixel_clocks=40
.param refresh_clock=5
.param transfer_clock=7
.param compare_clock=37
.param hold_clock=37
.param return_clock=38
.param power_up_periods=9

* bus edges, 10 ns into transfer, 20 ns long, and their times from the start of a pixel period
.param edge_delay=10n
.param edge_time=20n
.param edge_at={transfer_clock*clock + edge_delay}
.param return_at={return_clock*clock}

* The whole-chip decks release rst_n at 200 ns, and the synchroniser starts the first period at
* the third rising clock edge after it. The clock rises at 25 ns and then once a clock period. A deck
* that releases later, on a whole clock period, sets its own release after including this file.
.param release=200n
.param clock_edge=25n
.param sequencer_start={release + 2*clock + clock_edge}

.param period={pixel_clocks*clock}
.param ready_time={sequencer_start + power_up_periods*period}

.csparam clock={clock}
.csparam period={period}
.csparam refresh_clock={refresh_clock}
.csparam transfer_clock={transfer_clock}
.csparam compare_clock={compare_clock}
.csparam hold_clock={hold_clock}
.csparam return_clock={return_clock}
.csparam edge_delay={edge_delay}
.csparam edge_time={edge_time}
.csparam edge_at={edge_at}
.csparam return_at={return_at}
.csparam release={release}
.csparam sequencer_start={sequencer_start}
.csparam ready_time={ready_time}
