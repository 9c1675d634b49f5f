# Counters and check helpers shared by the test scripts, which set runs before sourcing this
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
