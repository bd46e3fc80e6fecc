# HARNESS

# Sets the globals work, passed and failed that the helpers below use, and removes work on exit.
start_tests() {
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
    passed=0
    failed=0
}

expect_output() {
    local name=$1 expected=$2 actual status=0
    shift 2
    actual=$("$@" 2>"$work/stderr") || status=$?
    if ((status == 0)) && [[ $actual == "$expected" ]]; then
        passed=$((passed + 1))
    else
        echo "FAIL $name: exit $status, got:" >&2
        echo "$actual" >&2
        cat "$work/stderr" >&2
        failed=$((failed + 1))
    fi
}

expect_failure() {
    local name=$1 status=0
    shift
    ("$@") >/dev/null 2>"$work/stderr" || status=$?
    if ((status != 0)) && [[ -s $work/stderr ]]; then
        passed=$((passed + 1))
    else
        echo "FAIL $name: exit $status without a message" >&2
        failed=$((failed + 1))
    fi
}

finish_tests() {
    echo "$passed passed, $failed failed"
    ((failed == 0))
}

# FIXTURES

transient() {
    printf '\nUsing SPARSE 1.3 as Direct Linear Solver\n\nInitial Transient Solution\n--------------------------\n\n'
}
