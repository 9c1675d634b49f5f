# benches for the tests of the run-time report
include = "tests/cases/run_times_included.toml"

[[bench]]
name = "alpha"
deck = "alpha.sp"
