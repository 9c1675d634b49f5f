# Counters and check helpers shared by the test scripts, which set runs before sourcing this
root=$PWD
passed=0
failed=0
rm -rf "$runs"
mkdir -p "$runs"

# one named check, its output kept in the run folder
check() {
    local name=$1; shift
    if "$@" > "$runs/$name.log" 2>&1; then
        passed=$((passed + 1)); echo "ok   $name"
    else
        failed=$((failed + 1)); echo "FAIL $name (see $runs/$name.log)"
    fi
}

fails() { ! "$@"; }

# a command that must fail and say why on a line 'error: ...'
fails_with() {
    local words=$1 out; shift
    if out=$("$@" 2>&1); then echo "$out"; echo "the command passed"; return 1; fi
    echo "$out"
    echo "$out" | grep -q "^error: .*$words" || { echo "no error naming '$words'"; return 1; }
}

# the last line of a test script
summary() {
    echo "$1 tests: $passed passed, $failed failed"
    [ "$failed" -eq 0 ]
}

# An ideal deck under plain ngspice, in a run folder of its own. ngspice exits 0 after most
# errors and failed measures, so the log is searched for them.
run_deck() {
    local deck=$1 run=$root/$runs/$2
    [ -f "$deck" ] || { echo "no deck $deck"; return 1; }
    rm -rf "$run"
    mkdir -p "$run"
    echo "set num_threads=1" > "$run/.spiceinit"
    (cd "$run" && ROOT=$root SPICE_USERINIT_DIR=$run ngspice -b "$root/$deck") > "$run/run.log" 2>&1 \
        || { tail -5 "$run/run.log"; echo "ngspice exited with an error"; return 1; }
    if grep -E 'Error|error:|Timestep too small|failed' "$run/run.log"; then
        echo "the log of $deck holds the errors above"; return 1
    fi
}

# a figure printed by a deck, within a tolerance of the known answer
figure_near() {
    local deck=$1 name=$2 want=$3 tolerance=$4 run got
    run=$(basename "$deck" .sp).$name
    run_deck "$deck" "$run" || return 1
    got=$(grep -E "^$name = " "$runs/$run/run.log" | tail -1 | awk '{print $3}')
    [ -n "$got" ] || { echo "no $name printed"; return 1; }
    python3 -c "import sys; sys.exit(abs(float(sys.argv[1]) - $want) > $tolerance)" "$got" \
        || { echo "$name = $got, want $want"; return 1; }
}

# A deck whose run must fail and print no figure NAME, as a void run does.
voided() {
    local deck=$1 name=$2 run
    run=$(basename "$deck" .sp).void
    if run_deck "$deck" "$run"; then echo "the run of $deck passed"; return 1; fi
    if grep -E "^$name = " "$runs/$run/run.log"; then echo "$name was printed all the same"; return 1; fi
}
