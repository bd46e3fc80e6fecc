#!/usr/bin/env bash
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/searches.sh"
source "$(dirname "${BASH_SOURCE[0]}")/test_common.sh"

start_tests

# FIXTURES

# A session log in ngspice's layout: one transient a point, result lines, end line.
constraint_line() {
    echo "KALVT constraint setting 0 run $1 vdd 1.2 th 0.98 value 1.20117E-10 lo 1.19141E-10 relaxed $2 steps 11"
}

# RUNS x COLUMNS constraint log; relaxed delay of run N is 1.5e-10 plus SHIFT(N) ps.
table_log() {
    local file=$1 rows=$2 columns=$3 shift_of=$4 n
    : >"$file"
    for ((n = 0; n < rows * columns; n++)); do
        transient >>"$file"
        constraint_line "$n" "$(awk -v s="$($shift_of "$n" "$columns")" 'BEGIN { printf "%.6E", 1.5e-10 + s * 1e-12 }')" >>"$file"
    done
    echo "KALVT end" >>"$file"
    echo "Note: Dynamic gmin stepping completed" >>"$file"
}

flat() { echo 0; }
column_two_wide() { (( $1 % $2 == 2 )) && echo $(( $1 / $2 * 3 )) || echo $(( $1 / $2 )); }
column_five_wide() { (( $1 % $2 == 5 )) && echo $(( $1 / $2 * 3 )) || echo $(( $1 / $2 )); }
column_five_wider() { (( $1 % $2 == 5 )) && echo $(( $1 / $2 * 4 )) || column_two_wide "$@"; }
column_two_wider() { (( $1 % $2 == 2 )) && echo $(( $1 / $2 * 4 )) || column_five_wide "$@"; }

# LOG COUNTS

log=$work/good.log
{
    transient
    transient
    constraint_line 0 1.78721E-10
    transient
    echo "KALVT bracket setting 0 run 1 vdd 1.2 th 0.98 end 1 offset 2E-10 widenings 0 limit 1"
    echo "KALVT pulse setting 0 run 1 vdd 1.2 th 0.98 value 1.09439E-10 lo 1.08699E-10 relaxed 0 steps 0"
    echo "KALVT end"
} >"$log"
expect_output "two points, three transients" "2 3" count_log "$log"

{ transient; constraint_line 0 0; echo "KALVT end"; } >"$work/one.log"
expect_output "one point" "1 1" count_log "$work/one.log"
{ transient; echo "KALVT delay setting 0 run 0 vdd 1.2 th 0.98 tin 1E-10"; echo "KALVT end"; } >"$work/none.log"
expect_failure "no point" count_log "$work/none.log"

expect_failure "missing log" count_log "$work/absent/ngspice.log"
grep -v "KALVT end" "$log" >"$work/cut.log"
expect_failure "no end line" count_log "$work/cut.log"
sed 's/relaxed 1.78721E-10/relaxed 1.78721E-1O/' "$log" >"$work/garbled.log"
expect_failure "garbled relaxed" count_log "$work/garbled.log"
sed 's/ relaxed 1.78721E-10//' "$log" >"$work/norelaxed.log"
expect_failure "no relaxed field" count_log "$work/norelaxed.log"
sed 's/ run 0 / /' "$log" >"$work/norun.log"
expect_failure "no run field" count_log "$work/norun.log"
sed 's/ run 0 / run 0.5 /' "$log" >"$work/halfrun.log"
expect_failure "run not a count" count_log "$work/halfrun.log"
sed 's/ steps 11$/ steps/' "$log" >"$work/unpaired.log"
expect_failure "unpaired field" count_log "$work/unpaired.log"
sed 's/ steps 11$/ steps 11 run 3/' "$log" >"$work/tworuns.log"
expect_failure "two run fields" count_log "$work/tworuns.log"

# RELAXED DELAY SPREAD

table_log "$work/flat.log" 7 7 flat
expect_output "all relaxed equal" "0.000 0" relaxed_spread "$work/flat.log" 7 7
table_log "$work/two.log" 7 7 column_two_wide
expect_output "widest column two" "18.000 2" relaxed_spread "$work/two.log" 7 7
table_log "$work/five.log" 7 7 column_five_wide
expect_output "widest column five" "18.000 5" relaxed_spread "$work/five.log" 7 7
table_log "$work/fivewider.log" 7 7 column_five_wider
expect_output "column five wider than two" "24.000 5" relaxed_spread "$work/fivewider.log" 7 7
table_log "$work/twowider.log" 7 7 column_two_wider
expect_output "column two wider than five" "24.000 2" relaxed_spread "$work/twowider.log" 7 7

sed 's/relaxed [^ ]*/relaxed 0/' "$work/two.log" >"$work/zero.log"
expect_output "all relaxed zero" "zero" relaxed_spread "$work/zero.log" 7 7
awk '/ run 30 /{ sub(/relaxed [^ ]*/, "relaxed 0") } 1' "$work/flat.log" >"$work/onezero.log"
expect_output "one relaxed zero" "150.000 2" relaxed_spread "$work/onezero.log" 7 7

grep -v " run 48 " "$work/two.log" >"$work/short.log"
expect_failure "last run missing" relaxed_spread "$work/short.log" 7 7
sed 's/ run 48 / run 49 /' "$work/two.log" >"$work/past.log"
expect_failure "run just past the table" relaxed_spread "$work/past.log" 7 7
sed 's/ run 48 / run 47 /' "$work/two.log" >"$work/twice.log"
expect_failure "run twice" relaxed_spread "$work/twice.log" 7 7
sed 's/ run 12 \(.*\) relaxed [^ ]*/ run 12 \1 relaxed -/' "$work/two.log" >"$work/dash.log"
expect_failure "garbled relaxed" relaxed_spread "$work/dash.log" 7 7
expect_failure "missing log" relaxed_spread "$work/absent.log" 7 7

# GRID

cat >"$work/ci.toml" <<'EOF'
[library]
constrained_points = 3

[grid]
constrained_points = 7
related_points = 6
EOF
expect_output "grid key" "7" grid_count "$work/ci.toml" constrained_points
expect_output "second grid key" "6" grid_count "$work/ci.toml" related_points
expect_failure "missing grid key" grid_count "$work/ci.toml" pulse_points
expect_failure "missing configuration" grid_count "$work/absent.toml" related_points

# SESSIONS

runs=$work/root/base/build/runs
mkdir -p "$runs/cell_a/p-setup_rising-D-rise" "$runs/cell_b/p-setup_falling-D-fall"
list=$work/sessions.list
expect_output "setup sessions" "" assign_sessions base setup "$runs" "$list"
expect_output "listed sessions" "base setup cell_a p-setup_rising-D-rise
base setup cell_b p-setup_falling-D-fall" cat "$list"
expect_failure "no new session" assign_sessions base hold "$runs" "$list"
mkdir -p "$runs/cell_a/p-pulse-CLK-high"
expect_failure "session of another kind" assign_sessions base hold "$runs" "$list"
expect_failure "no run folder" assign_sessions base hold "$work/absent" "$list"

cp "$log" "$runs/cell_a/p-setup_rising-D-rise/ngspice.log"
head -n 3 "$list" >"$work/two.list"
expect_failure "session without ngspice.log" count_sessions "$work/two.list" "$work/root"
cp "$log" "$runs/cell_b/p-setup_falling-D-fall/ngspice.log"
expect_output "counted sessions" "base setup cell_a p-setup_rising-D-rise 2 3
base setup cell_b p-setup_falling-D-fall 2 3" count_sessions "$work/two.list" "$work/root"

cat >"$work/same.tsv" <<'EOF'
base setup cell_a s1 49 637
new setup cell_a s1 49 210
EOF
expect_output "same points" "" compare_sessions "$work/same.tsv"
sed 's/new setup cell_a s1 49/new setup cell_a s1 48/' "$work/same.tsv" >"$work/fewer.tsv"
expect_failure "fewer points in new" compare_sessions "$work/fewer.tsv"
sed 's/base setup cell_a s1 49/base setup cell_a s1 48/' "$work/same.tsv" >"$work/fewerbase.tsv"
expect_failure "fewer points in base" compare_sessions "$work/fewerbase.tsv"
{ cat "$work/same.tsv"; echo "new setup cell_a s2 1 13"; } >"$work/onlynew.tsv"
expect_failure "session only in new" compare_sessions "$work/onlynew.tsv"
{ cat "$work/same.tsv"; echo "base pulse cell_a s3 1 13"; } >"$work/onlybase.tsv"
expect_failure "session only in base" compare_sessions "$work/onlybase.tsv"
cat >"$work/knees.tsv" <<'EOF'
base pulse cell_a p-pulse-CLK-low 8 27
base pulse cell_a p-pulse-CLK-low-knee0 1 13
base pulse cell_a p-pulse-CLK-low-knee1 1 13
base pulse cell_a p-pulse-CLK-low-knee2 1 2
new pulse cell_a p-pulse-CLK-low 8 20
new pulse cell_a p-pulse-CLK-low-knee0 1 9
new pulse cell_a p-pulse-CLK-low-knee1 1 10
EOF
expect_output "knee only in base" "Knee sessions run by one binary only, counted in its pulse row:
- base cell_a/p-pulse-CLK-low-knee2, 1 point(s)" compare_sessions "$work/knees.tsv"
sed 's/^base/other/; s/^new/base/; s/^other/new/' "$work/knees.tsv" >"$work/kneesnew.tsv"
expect_output "knee only in new" "Knee sessions run by one binary only, counted in its pulse row:
- new cell_a/p-pulse-CLK-low-knee2, 1 point(s)" compare_sessions "$work/kneesnew.tsv"
sed 's/^new pulse cell_a p-pulse-CLK-low-knee1 1/new pulse cell_a p-pulse-CLK-low-knee1 2/' "$work/knees.tsv" >"$work/kneepoints.tsv"
expect_failure "knee with other points" compare_sessions "$work/kneepoints.tsv"
grep -v "^new pulse cell_a p-pulse-CLK-low " "$work/knees.tsv" >"$work/kneeparent.tsv"
expect_failure "knee without its session" compare_sessions "$work/kneeparent.tsv"
sed 's/^base pulse cell_a p-pulse-CLK-low-knee2/base setup cell_a p-pulse-CLK-low-knee2/' "$work/knees.tsv" >"$work/kneekind.tsv"
expect_failure "knee outside pulse" compare_sessions "$work/kneekind.tsv"
sed 's/-knee2 / -knee /' "$work/knees.tsv" >"$work/kneebare.tsv"
expect_failure "knee without a step" compare_sessions "$work/kneebare.tsv"

sed 's/new setup/new hold/' "$work/same.tsv" >"$work/otherkind.tsv"
expect_failure "session under another kind" compare_sessions "$work/otherkind.tsv"

# RUNS

# Stand-in for kalvt: one session folder a kind, and an exit status from FAKE_STATUS.
fake=$work/fake-kalvt
cat >"$fake" <<'EOF'
#!/usr/bin/env bash
[[ $1 == characterise && $2 == --config && $4 == --session ]] || exit 2
mkdir -p "build/runs/cell_a/p-$5-x"
echo "$5" >"build/runs/cell_a/p-$5-x/ngspice.log"
exit "${FAKE_STATUS:-0}"
EOF
chmod +x "$fake"
rm -f "$work/runs.list" "$work/runs.tsv"
quiet_run() { run_binary "$@" >/dev/null; }
expect_output "fake runs" "" quiet_run base "$fake" "$work/ci.toml" "$work/root" "$work/runs.list" "$work/runs.tsv"
expect_output "fake sessions" "base setup cell_a p-setup-x
base hold cell_a p-hold-x
base recovery cell_a p-recovery-x
base removal cell_a p-removal-x
base pulse cell_a p-pulse-x" cat "$work/runs.list"
expect_output "fake times" "base setup base hold base recovery base removal base pulse" \
    awk 'NF == 5 && $3 ~ /^[0-9.]+$/ && $4 ~ /^[0-9.]+$/ && $5 ~ /^[0-9.]+$/ { printf "%s%s %s", sep, $1, $2; sep = " " }' "$work/runs.tsv"
expect_failure "failed run" env FAKE_STATUS=1 bash -c "source '$(dirname "${BASH_SOURCE[0]}")/searches.sh';
    run_binary new '$fake' '$work/ci.toml' '$work/root' '$work/runs.list' '$work/runs.tsv'"
expect_failure "missing binary" run_binary new "$work/absent" "$work/ci.toml" "$work/root" "$work/runs.list" "$work/runs.tsv"

# REPORT

report=$work/report
mkdir -p "$report/base/build/runs/cell_a/p-setup-1" "$report/base/build/runs/cell_a/p-removal-1" \
    "$report/base/build/runs/cell_a/p-pulse-1"
cp "$work/two.log" "$report/base/build/runs/cell_a/p-setup-1/ngspice.log"
cp "$work/zero.log" "$report/base/build/runs/cell_a/p-removal-1/ngspice.log"
cp "$work/one.log" "$report/base/build/runs/cell_a/p-pulse-1/ngspice.log"
cat >"$work/report.list" <<'EOF'
base setup cell_a p-setup-1
base removal cell_a p-removal-1
base pulse cell_a p-pulse-1
new setup cell_a p-setup-1
EOF
expected='Relaxed clock-to-output delay of the base run, largest spread over the 7 constrained slews of one related slew (column from 0)

| cell | session | spread (ps) | column |
|---|---|---:|---:|
| cell_a | p-setup-1 | 18.000 | 2 |

Skipped, relaxed delay zero in every run (output-keeping checks):
- cell_a p-removal-1'
expect_output "relaxed report" "$expected" relaxed_report "$work/report.list" "$report" 7 7
cp "$work/short.log" "$report/base/build/runs/cell_a/p-setup-1/ngspice.log"
expect_failure "relaxed report of a short table" relaxed_report "$work/report.list" "$report" 7 7

{
    for binary in base new; do
        for kind in setup hold recovery removal pulse; do
            if [[ $binary == base ]]; then transients=637; else transients=196; fi
            [[ $kind == pulse ]] && transients=27
            echo "$binary $kind cell_a s-$kind 49 $transients"
            [[ $kind == pulse ]] && echo "$binary $kind cell_a s-$kind-knee0 1 13"
        done
    done
} >"$work/table.tsv"
cat >"$work/times.tsv" <<'EOF'
base setup 90.0 10.0 30.0
base hold 100.0 0.0 30.0
base recovery 100.0 0.0 30.0
base removal 100.0 0.0 30.0
base pulse 20.0 0.0 10.0
new setup 30.0 2.5 10.0
new hold 30.0 2.5 10.0
new recovery 30.0 2.5 10.0
new removal 30.0 2.5 10.0
new pulse 20.0 0.0 10.0
EOF
expected='| kind | binary | sessions | points | transients | transients/point | core-s |
|---|---|---:|---:|---:|---:|---:|
| setup | base | 1 | 49 | 637 | 13.00 | 100.0 |
| setup | new | 1 | 49 | 196 | 4.00 | 32.5 |
| hold | base | 1 | 49 | 637 | 13.00 | 100.0 |
| hold | new | 1 | 49 | 196 | 4.00 | 32.5 |
| recovery | base | 1 | 49 | 637 | 13.00 | 100.0 |
| recovery | new | 1 | 49 | 196 | 4.00 | 32.5 |
| removal | base | 1 | 49 | 637 | 13.00 | 100.0 |
| removal | new | 1 | 49 | 196 | 4.00 | 32.5 |
| pulse | base | 2 | 50 | 40 | 0.80 | 20.0 |
| pulse | new | 2 | 50 | 40 | 0.80 | 20.0 |
| constraint | base | 4 | 196 | 2548 | 13.00 | 400.0 |
| constraint | new | 4 | 196 | 784 | 4.00 | 130.0 |
| all | base | 6 | 246 | 2588 | 10.52 | 420.0 |
| all | new | 6 | 246 | 824 | 3.35 | 150.0 |

transients per constraint point: base 13.00, new 4.00
ratio new/base core-seconds, constraint kinds: 0.325
ratio new/base core-seconds: 0.357'
expect_output "cost table" "$expected" cost_report "$work/table.tsv" "$work/times.tsv"

grep -v "new pulse" "$work/times.tsv" >"$work/notime.tsv"
expect_failure "missing time" cost_report "$work/table.tsv" "$work/notime.tsv"
{ cat "$work/times.tsv"; echo "new pulse 1.0 0.0 1.0"; } >"$work/twotimes.tsv"
expect_failure "time twice" cost_report "$work/table.tsv" "$work/twotimes.tsv"
sed 's/new hold 30.0/new hold 3O.0/' "$work/times.tsv" >"$work/garbledtime.tsv"
expect_failure "garbled time" cost_report "$work/table.tsv" "$work/garbledtime.tsv"
sed 's/^base \([a-z]*\) [0-9.]* [0-9.]*/base \1 0.0 0.0/' "$work/times.tsv" >"$work/zerotime.tsv"
expect_failure "base without CPU time" cost_report "$work/table.tsv" "$work/zerotime.tsv"
grep -v "new removal" "$work/table.tsv" >"$work/nokind.tsv"
expect_failure "kind without points" cost_report "$work/nokind.tsv" "$work/times.tsv"
sed 's/new hold cell_a s-hold 49 196/new hold cell_a s-hold 49/' "$work/table.tsv" >"$work/short.tsv"
expect_failure "garbled session line" cost_report "$work/short.tsv" "$work/times.tsv"

finish_tests
