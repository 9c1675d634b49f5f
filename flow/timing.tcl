# Routed gribuf_ctrl timed at one corner, with the flow's extracted parasitics

foreach name {TIMING_LIBS TIMING_ODB TIMING_SPEF TIMING_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}

foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# set_load in the constraints needs the parasitics read again
read_spef $::env(TIMING_SPEF)

report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
