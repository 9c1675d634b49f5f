settle check: the RC step with its load named cout, so that no load current is read, which must fail
.csparam step_at=1u settled_at=3u reset_at=4u returned_at=6u
vsrc src 0 pwl(0 0.5 1u 0.5 1.001u 2.5 4u 2.5 4.001u 0)
rdrive src out 1k
cout out 0 47p
.control
save out
tran 0.1n 6.1u
.include $ROOT/benches/settle.ctl
.endc
.end
