#!/usr/bin/env bash
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/points.sh"
source "$(dirname "${BASH_SOURCE[0]}")/test_common.sh"

start_tests

# FIXTURES

constraint_line() {
    echo "KALVT constraint setting 0 run $1 vdd 1.2 th 0.98 value 1.20172E-10 hi 1.21094E-10 lo 1.17188E-10 span 3.90625E-12 interpolated 1 relaxed 1.78721E-10 steps 9 runs 10 widenings 0 bounded 1"
}

# Session log of TRANSIENTS transients and RESULTS constraint result lines, with its end line.
session_log() {
    local file=$1 transients=$2 results=$3 n
    mkdir -p "$(dirname "$file")"
    : >"$file"
    for ((n = 0; n < transients; n++)); do
        transient >>"$file"
    done
    for ((n = 0; n < results; n++)); do
        constraint_line "$n" >>"$file"
    done
    echo "KALVT end" >>"$file"
    echo "Note: Dynamic gmin stepping completed" >>"$file"
}

# Liberty file with a clear arc of ROWS x COLUMNS on Q of cell_a, a preset arc of another size
# on Q_N, and cell_b without a clear arc.
liberty() {
    local file=$1 rows=$2 columns=$3
    mkdir -p "$(dirname "$file")"
    awk -v rows="$rows" -v columns="$columns" '
        function index_line(name, count,   text, i) {
            text = "0.01"
            for (i = 2; i <= count; i++) text = text ", 0." i
            return "          " name " (\"" text "\");"
        }
        BEGIN {
            print "library (kalvt_sg13g2_seq_p1) {"
            print "  lu_table_template (kalvt_delay_7x9) {"
            print index_line("index_1", 3)
            print index_line("index_2", 3)
            print "  }"
            print "  cell (cell_a) {"
            print "    pin (Q) {"
            print "      timing () {"
            print "        related_pin : \"CLK\";"
            print "        timing_type : rising_edge;"
            print "        cell_fall (kalvt_delay_7x9) {"
            print index_line("index_1", 2)
            print index_line("index_2", 2)
            print "          values ( \\"
            print "            \"0.1, 0.2\" \\"
            print "          );"
            print "        }"
            print "      }"
            print "      timing () {"
            print "        related_pin : \"RESET_B\";"
            print "        timing_sense : positive_unate;"
            print "        timing_type : clear;"
            print "        cell_fall (kalvt_delay_7x9) {"
            print index_line("index_1", rows)
            print index_line("index_2", columns)
            print "        }"
            print "        fall_transition (kalvt_delay_7x9) {"
            print index_line("index_1", 5)
            print index_line("index_2", 5)
            print "        }"
            print "      }"
            print "    }"
            print "    pin (Q_N) {"
            print "      timing () {"
            print "        related_pin : \"RESET_B\";"
            print "        timing_type : preset;"
            print "        cell_rise (kalvt_delay_7x9) {"
            print index_line("index_1", 4)
            print index_line("index_2", 4)
            print "        }"
            print "      }"
            print "    }"
            print "  }"
            print "  cell (cell_b) {"
            print "    pin (Q) {"
            print "      timing () {"
            print "        related_pin : \"GATE\";"
            print "        timing_type : rising_edge;"
            print "        cell_fall (kalvt_delay_7x9) {"
            print index_line("index_1", 7)
            print index_line("index_2", 9)
            print "        }"
            print "      }"
            print "    }"
            print "  }"
            print "}"
        }
    ' >"$file"
}

# SESSION KINDS

kinds() {
    local name
    for name in setup_rising-D-rise hold_falling-D-fall recovery_rising-RESET_B-rise removal_rising-RESET_B-rise \
        pulse-CLK-high pulse-CLK-high-knee0 pulse-GATE-high-below delay-clear-RESET_B delay-clear-RESET_B-sides \
        delay-edge-CLK delay-transparent-D input-D leakage sensitivity-CLK; do
        printf '%s ' "$(session_kind "$name")"
    done
}
expect_output "session kinds" "constraint constraint constraint constraint pulse pulse pulse clear clear other other other other other " kinds

# LOG COUNTS

session_log "$work/logs/setup.log" 5 2
expect_output "constraint log" "5 2" count_log "$work/logs/setup.log" constraint
session_log "$work/logs/pulse.log" 3 0
echo "KALVT pulse setting 0 run 0 vdd 1.2 th 0.98 value 1.09439E-10 relaxed 0 steps 0" >>"$work/logs/pulse.log"
expect_output "pulse log" "3 0" count_log "$work/logs/pulse.log" pulse
expect_output "constraint line counted in any kind" "5 2" count_log "$work/logs/setup.log" other

grep -v "KALVT end" "$work/logs/setup.log" >"$work/logs/cut.log"
expect_failure "log without end line" count_log "$work/logs/cut.log" constraint
expect_failure "pulse log without end line" count_log "$work/logs/cut.log" pulse
expect_failure "constraint log without result line" count_log "$work/logs/pulse.log" constraint
expect_failure "missing log" count_log "$work/logs/absent.log" other

# SECONDS TABLE

seconds=$work/p1-seconds.tsv
printf 'cell\tsession\tseconds\ncell_a\tsetup_rising-D-rise\t10.5\ncell_b\tleakage\t0.4\n' >"$seconds"
expect_output "seconds table" "cell_a setup_rising-D-rise 10.5
cell_b leakage 0.4" read_seconds "$seconds" cell_a cell_b

expect_failure "missing seconds table" read_seconds "$work/absent.tsv" cell_a cell_b
expect_failure "missing cell" read_seconds "$seconds" cell_a cell_b cell_c
expect_failure "other cell" read_seconds "$seconds" cell_a
sed 's/10\.5/1O.5/' "$seconds" >"$work/letter.tsv"
expect_failure "seconds not a number" read_seconds "$work/letter.tsv" cell_a cell_b
sed 's/\t10\.5$//' "$seconds" >"$work/short.tsv"
expect_failure "two fields" read_seconds "$work/short.tsv" cell_a cell_b
sed 's/10\.5$/10.5\t3/' "$seconds" >"$work/long.tsv"
expect_failure "four fields" read_seconds "$work/long.tsv" cell_a cell_b
sed '1s/seconds/time/' "$seconds" >"$work/header.tsv"
expect_failure "wrong header" read_seconds "$work/header.tsv" cell_a cell_b
sed '1d' "$seconds" >"$work/noheader.tsv"
expect_failure "no header" read_seconds "$work/noheader.tsv" cell_a cell_b
sed '2s/\t/ /g' "$seconds" >"$work/spaces.tsv"
expect_failure "spaces for tabs" read_seconds "$work/spaces.tsv" cell_a cell_b
{ cat "$seconds"; printf 'cell_b\tleakage\t0.3\n'; } >"$work/twice.tsv"
expect_failure "session twice" read_seconds "$work/twice.tsv" cell_a cell_b
{ cat "$seconds"; echo; } >"$work/blank.tsv"
expect_failure "blank line" read_seconds "$work/blank.tsv" cell_a cell_b
: >"$work/empty.tsv"
expect_failure "empty table" read_seconds "$work/empty.tsv" cell_a cell_b

# LIBERTY

liberty "$work/lib/p1.lib" 7 9
expect_output "clear arc 7x9" "63" clear_entries "$work/lib/p1.lib" cell_a
expect_output "no clear arc" "0" clear_entries "$work/lib/p1.lib" cell_b
liberty "$work/lib/small.lib" 2 3
expect_output "clear arc 2x3" "6" clear_entries "$work/lib/small.lib" cell_a
expect_failure "missing cell" clear_entries "$work/lib/p1.lib" cell_c
expect_failure "missing library" clear_entries "$work/lib/absent.lib" cell_a
awk '/timing_type : clear/ { clear = 1 } clear && /index_2/ { clear = 0; next } 1' "$work/lib/p1.lib" >"$work/lib/noindex.lib"
expect_failure "clear arc without index_2" clear_entries "$work/lib/noindex.lib" cell_a

# POINT FIGURES

# Run folder of one binary at point p1. Hand count, cell_a: 7 sessions in the table and 2 more
# pulse folders, constraint entries 2 + 1 = 3 over 5 + 3 = 8 transients, clear transients
# 16 + 4 = 20, seconds 10.5 + 4.5 + 20 + 2 + 3 + 1 + 0.5 = 41.5. cell_b: 2 sessions, 2 entries
# over 4 transients, no clear arc, seconds 3.5 + 0.4 = 3.9.
make_run() {
    local run=$1 runs=$1/build/runs
    rm -rf "$run"
    mkdir -p "$runs"
    cat >"$runs/p1-seconds.tsv" <<'EOF'
cell	session	seconds
cell_a	delay-clear-RESET_B	20.0
cell_a	delay-clear-RESET_B-sides	2.0
cell_a	delay-edge-CLK	3.0
cell_a	hold_rising-D-fall	4.5
cell_a	leakage	0.5
cell_a	pulse-CLK-high	1.0
cell_a	setup_rising-D-rise	10.5
cell_b	pulse-GATE-high	0.4
cell_b	setup_falling-D-rise	3.5
EOF
    session_log "$runs/cell_a/p1-setup_rising-D-rise/ngspice.log" 5 2
    session_log "$runs/cell_a/p1-hold_rising-D-fall/ngspice.log" 3 1
    session_log "$runs/cell_a/p1-delay-clear-RESET_B/ngspice.log" 16 0
    session_log "$runs/cell_a/p1-delay-clear-RESET_B-sides/ngspice.log" 4 0
    session_log "$runs/cell_a/p1-delay-edge-CLK/ngspice.log" 9 0
    session_log "$runs/cell_a/p1-pulse-CLK-high/ngspice.log" 2 0
    session_log "$runs/cell_a/p1-pulse-CLK-high-knee0/ngspice.log" 3 0
    session_log "$runs/cell_a/p1-pulse-CLK-high-below/ngspice.log" 1 0
    session_log "$runs/cell_a/p1-leakage/ngspice.log" 1 0
    session_log "$runs/cell_b/p1-setup_falling-D-rise/ngspice.log" 4 2
    session_log "$runs/cell_b/p1-pulse-GATE-high/ngspice.log" 1 0

    # yield stage and another point, left out
    mkdir -p "$runs/cell_a/p1-sensitivity-CLK" "$runs/cell_a/p1-corners-CLK"
    echo "Initial Transient Solution" >"$runs/cell_a/p1-sensitivity-CLK/ngspice.log"
    session_log "$runs/cell_a/p2-setup_rising-D-rise/ngspice.log" 50 1
    session_log "$runs/cell_a/p2-delay-clear-RESET_B/ngspice.log" 50 0

    liberty "$run/build/lib/${LIBRARY_PREFIX}_p1.lib" 7 9
}

run=$work/run
make_run "$run"
expect_output "point figures" "base p1 cell_a 9 3 8 63 20 41.5
base p1 cell_b 2 2 4 0 0 3.9" point_figures base "$run" p1 cell_a cell_b

# Fresh run folder with one fault, which point_figures must refuse.
expect_refused() {
    local name=$1
    shift
    make_run "$run"
    "$@"
    expect_failure "$name" point_figures base "$run" p1 cell_a cell_b
}

drop_clear_sessions() {
    rm -r "$run/build/runs/cell_a/p1-delay-clear-RESET_B" "$run/build/runs/cell_a/p1-delay-clear-RESET_B-sides"
    sed -i '/delay-clear/d' "$run/build/runs/p1-seconds.tsv"
}

expect_refused "figures without seconds table" rm "$run/build/runs/p1-seconds.tsv"
expect_refused "figures with a garbled seconds line" \
    sed -i 's/^cell_a\tleakage\t0\.5$/cell_a\tleakage\t0.5s/' "$run/build/runs/p1-seconds.tsv"
expect_refused "figures without a cell" sed -i '/^cell_b/d' "$run/build/runs/p1-seconds.tsv"
expect_refused "figures with a log without end line" sed -i '/KALVT end/d' "$run/build/runs/cell_a/p1-leakage/ngspice.log"
expect_refused "figures with a knee log without end line" \
    sed -i '/KALVT end/d' "$run/build/runs/cell_a/p1-pulse-CLK-high-knee0/ngspice.log"
expect_refused "figures with a constraint log without result lines" \
    sed -i '/^KALVT constraint/d' "$run/build/runs/cell_b/p1-setup_falling-D-rise/ngspice.log"
expect_refused "figures with a missing log" rm "$run/build/runs/cell_a/p1-delay-edge-CLK/ngspice.log"
expect_refused "figures without library" rm "$run/build/lib/${LIBRARY_PREFIX}_p1.lib"
expect_refused "clear session of a cell without clear arc" \
    session_log "$run/build/runs/cell_b/p1-delay-clear-RESET/ngspice.log" 4 0
expect_refused "clear arc without clear session" drop_clear_sessions

# REPORT

cat >"$work/figures.txt" <<'EOF'
base nominal cell_a 9 98 490 63 504 300.0
base nominal cell_b 5 98 392 0 0 100.0
base yield cell_a 9 98 490 63 504 200.0
base yield cell_b 5 98 392 0 0 100.0
new nominal cell_a 10 98 196 63 252 150.0
new nominal cell_b 5 98 196 0 0 50.0
new yield cell_a 10 98 245 63 315 180.0
new yield cell_b 5 98 196 0 0 70.0
EOF
cat >"$work/times.txt" <<'EOF'
new 600.0 30.0 200.0
base 1000.0 50.0 300.0
EOF
expected='| point | cell | binary | sessions | constraint entries | transients/constraint entry | clear transients/clear entry | table core-s |
|---|---|---|---:|---:|---:|---:|---:|
| nominal | cell_a | base | 9 | 98 | 5.00 | 8.00 | 300.0 |
| nominal | cell_a | new | 10 | 98 | 2.00 | 4.00 | 150.0 |
| nominal | cell_b | base | 5 | 98 | 4.00 | - | 100.0 |
| nominal | cell_b | new | 5 | 98 | 2.00 | - | 50.0 |
| yield | cell_a | base | 9 | 98 | 5.00 | 8.00 | 200.0 |
| yield | cell_a | new | 10 | 98 | 2.50 | 5.00 | 180.0 |
| yield | cell_b | base | 5 | 98 | 4.00 | - | 100.0 |
| yield | cell_b | new | 5 | 98 | 2.00 | - | 70.0 |

ratio new/base table-session core-seconds, nominal: 0.500
ratio new/base table-session core-seconds, yield: 0.833
ratio new/base table-session core-seconds, all points: 0.643

| binary | user (s) | sys (s) | core-s | wall (s) |
|---|---:|---:|---:|---:|
| base | 1000.0 | 50.0 | 1050.0 | 300.0 |
| new | 600.0 | 30.0 | 630.0 | 200.0 |

ratio new/base core-seconds of the whole run (GNU time): 0.600'
expect_output "cost table" "$expected" cost_report "$work/figures.txt" "$work/times.txt"

# Ratios of one cell with the larger value on either side.
ratios() {
    cost_report "$1" "$2" | grep '^ratio'
}
printf 'base p cell 1 1 1 0 0 200.0\nnew p cell 1 1 1 0 0 100.0\n' >"$work/baselarger.txt"
printf 'base 150.0 50.0 10.0\nnew 90.0 10.0 10.0\n' >"$work/baselarger.time"
expect_output "base larger" "ratio new/base table-session core-seconds, p: 0.500
ratio new/base table-session core-seconds, all points: 0.500
ratio new/base core-seconds of the whole run (GNU time): 0.500" ratios "$work/baselarger.txt" "$work/baselarger.time"
printf 'base p cell 1 1 1 0 0 100.0\nnew p cell 1 1 1 0 0 200.0\n' >"$work/newlarger.txt"
printf 'base 90.0 10.0 10.0\nnew 150.0 50.0 10.0\n' >"$work/newlarger.time"
expect_output "new larger" "ratio new/base table-session core-seconds, p: 2.000
ratio new/base table-session core-seconds, all points: 2.000
ratio new/base core-seconds of the whole run (GNU time): 2.000" ratios "$work/newlarger.txt" "$work/newlarger.time"

grep -v '^new yield cell_b' "$work/figures.txt" >"$work/nocell.txt"
expect_failure "figures of one binary missing" cost_report "$work/nocell.txt" "$work/times.txt"
{ cat "$work/figures.txt"; echo "new yield cell_b 5 98 196 0 0 70.0"; } >"$work/twice.txt"
expect_failure "figures twice" cost_report "$work/twice.txt" "$work/times.txt"
sed 's/^new yield cell_b 5 98 196 0 0 70.0/new yield cell_b 5 98 196 0 0/' "$work/figures.txt" >"$work/short.txt"
expect_failure "garbled figures" cost_report "$work/short.txt" "$work/times.txt"
sed 's/^new nominal cell_b 5 98/new nominal cell_b 5 0/' "$work/figures.txt" >"$work/noentries.txt"
expect_failure "no constraint entries" cost_report "$work/noentries.txt" "$work/times.txt"
sed 's/^base nominal cell_a 9 98 490 63 504 300.0/base nominal cell_a 9 98 490 63 504 0.0/;
    s/^base nominal cell_b 5 98 392 0 0 100.0/base nominal cell_b 5 98 392 0 0 0.0/' "$work/figures.txt" >"$work/zero.txt"
expect_failure "base point without time" cost_report "$work/zero.txt" "$work/times.txt"
grep -v '^new' "$work/times.txt" >"$work/onetime.txt"
expect_failure "missing time" cost_report "$work/figures.txt" "$work/onetime.txt"
sed 's/^base 1000.0/base 1OOO.0/' "$work/times.txt" >"$work/garbledtime.txt"
expect_failure "garbled time" cost_report "$work/figures.txt" "$work/garbledtime.txt"
printf 'base 0.0 0.0 1.0\nnew 1.0 1.0 1.0\n' >"$work/zerotime.txt"
expect_failure "base without CPU time" cost_report "$work/figures.txt" "$work/zerotime.txt"
report_failure() { cost_report "$@" 2>&1 | grep -c ratio || true; }
expect_output "no ratio on failure" "0" report_failure "$work/nocell.txt" "$work/times.txt"

# COMPARISON

fake_compare=$work/fake-compare
cat >"$fake_compare" <<'EOF'
#!/usr/bin/env bash
[[ $1 == compare-tables && $2 == --reference && $4 == --library && $6 == --tolerance-ps && $7 == 2 && $8 == --pending && ! -s $9 && ${10} == --timing-type && ${11} == setup_rising && $# == 21 ]] || exit 2
echo "compared ${3##*/} with ${5##*/}"
exit "${FAKE_STATUS:-0}"
EOF
chmod +x "$fake_compare"
: >"$work/pending.txt"
touch "$work/base.lib" "$work/new.lib"
expect_output "comparison passed" "Constraint tables of p1, new against base, tolerance 2 ps:

compared base.lib with new.lib

p1: passed" compare_libraries "$fake_compare" p1 "$work/base.lib" "$work/new.lib" "$work/pending.txt"
failed_comparison() { FAKE_STATUS=1 compare_libraries "$@" || echo "status $?"; }
expect_output "comparison failed" "Constraint tables of p1, new against base, tolerance 2 ps:

compared base.lib with new.lib

p1: FAILED (compare-tables exited with 1)
status 1" failed_comparison "$fake_compare" p1 "$work/base.lib" "$work/new.lib" "$work/pending.txt"
expect_failure "comparison without library" compare_libraries "$fake_compare" p1 "$work/base.lib" "$work/absent.lib" "$work/pending.txt"

# RUNS

# Stand-in for kalvt. Each run waits for the other to start, so the two must run at once.
root=$work/bench
fake=$work/fake-kalvt
cat >"$fake" <<'EOF'
#!/usr/bin/env bash
[[ $# == 3 && $1 == characterise && $2 == --config && $3 == configs/ci.toml && -f configs/ci.toml ]] || exit 2
[[ $KALVT_JOBS == "$FAKE_JOBS" ]] || exit 3
name=$(basename "$PWD")
touch "$FAKE_ROOT/started-$name"
for ((n = 0; n < 50; n++)); do
    [[ -f $FAKE_ROOT/started-base && -f $FAKE_ROOT/started-new ]] && break
    sleep 0.1
done
((n < 50)) || exit 4
[[ $name == "${FAKE_FAILING:-}" ]] && exit 1
sleep "${FAKE_LINGER:-0}"
touch "$FAKE_ROOT/finished-$name"
EOF
chmod +x "$fake"
mkdir -p "$root/target-base/release" "$root/target-new/release" "$work/configs"
cp "$fake" "$root/target-base/release/kalvt"
cp "$fake" "$root/target-new/release/kalvt"
echo "[library]" >"$work/configs/ci.toml"

prepare_both() {
    rm -f "$root"/started-* "$root"/finished-*
    prepare_run base "$work/configs" "$root"
    prepare_run new "$work/configs" "$root"
}
prepare_both
touch "$root/base/stale"
prepare_run base "$work/configs" "$root"
listing() { (cd "$1" && find . | sort | paste -sd ' ' -); }
expect_output "prepared run folder" ". ./configs ./configs/ci.toml" listing "$root/base"
expect_failure "configs without ci.toml" prepare_run base "$work/absent" "$root"

quiet_both() { FAKE_ROOT=$root FAKE_JOBS=3 run_both "$root" 3 "$root/times.txt" >/dev/null; }
prepare_both
expect_output "both runs" "" quiet_both
times_of_both() {
    awk 'NF == 4 && $2 ~ /^[0-9.]+$/ && $3 ~ /^[0-9.]+$/ && $4 ~ /^[0-9.]+$/ { print $1 }' "$root/times.txt" | sort | paste -sd ' ' -
}
expect_output "both times" "base new" times_of_both

prepare_both
expect_failure "jobs not passed" env FAKE_ROOT="$root" FAKE_JOBS=4 bash -c "source '$(dirname "${BASH_SOURCE[0]}")/points.sh';
    run_both '$root' 3 '$root/times.txt'"

# The failed base run must stop the new run before it finishes.
prepare_both
expect_failure "failed run" env FAKE_ROOT="$root" FAKE_JOBS=3 FAKE_FAILING=base FAKE_LINGER=2 \
    bash -c "source '$(dirname "${BASH_SOURCE[0]}")/points.sh'; run_both '$root' 3 '$root/times.txt'"
sleep 3
expect_output "other run stopped" "" find "$root" -maxdepth 1 -name 'finished-*'

rm "$root/target-new/release/kalvt"
expect_failure "missing binary" run_both "$root" 3 "$root/times.txt"

finish_tests
