#!/usr/bin/env bash
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/searches.sh"
source "$(dirname "${BASH_SOURCE[0]}")/test_common.sh"

start_tests

# FIXTURES

constraint_line() {
    echo "KALVT constraint setting $1 point $1 run $2 vdd 1.2 th 0.98 value 1.20117E-10 lo 1.19141E-10 relaxed $3 steps 11"
}

# Constraint log of POINTS points of ROWS x COLUMNS runs each, one transient a run, the runs of a
# point in the column-major order of a session. The relaxed delay of run N of point P is 1.5e-10
# plus SHIFT(N, COLUMNS, P) ps.
table_log() {
    local file=$1 rows=$2 columns=$3 points=$4 shift_of=$5 p c r n
    : >"$file"
    for ((p = 0; p < points; p++)); do
        for ((c = 0; c < columns; c++)); do
            for ((r = 0; r < rows; r++)); do
                n=$((r * columns + c))
                transient >>"$file"
                constraint_line "$p" "$n" "$(awk -v s="$($shift_of "$n" "$columns" "$p")" 'BEGIN { printf "%.6E", 1.5e-10 + s * 1e-12 }')" >>"$file"
            done
        done
    done
    echo "KALVT end" >>"$file"
    echo "Note: Dynamic gmin stepping completed" >>"$file"
}

flat() { echo 0; }
column_two_wide() { (($1 % $2 == 2)) && echo $(($1 / $2 * 3)) || echo $(($1 / $2)); }
column_five_wide() { (($1 % $2 == 5)) && echo $(($1 / $2 * 3)) || echo $(($1 / $2)); }
column_five_wider() { (($1 % $2 == 5)) && echo $(($1 / $2 * 4)) || column_two_wide "$@"; }
column_two_wider() { (($1 % $2 == 2)) && echo $(($1 / $2 * 4)) || column_five_wide "$@"; }
# column two widest at point 0, column five at point 1, and the other way round
two_then_five() { (($3 == 0)) && column_two_wider "$@" || column_five_wider "$@"; }
five_then_two() { (($3 == 0)) && column_five_wider "$@" || column_two_wider "$@"; }

# The nominal point p1 comes second in the configuration and first in every session.
config() {
    local file=$1
    mkdir -p "$(dirname "$file")"
    cat >"$file" <<'TOML'
[library]
cells = ["cell_a", "cell_b"]
prefix = "kalvt_sg13g2_seq"

[grid]
constrained_points = 7
related_points = 6

[[point]]
name = "p2"
process = "tt"
vdd = 1.32
temperature = 125
setting = "yield"
cells = ["cell_a"]

[[point]]
name = "p1"
process = "tt"
vdd = 1.2
temperature = 25
dl = 0.0
dvt = 0.0
TOML
}

# LOG COUNTS

log=$work/good.log
{
    transient
    transient
    constraint_line 0 0 1.78721E-10
    transient
    echo "KALVT bracket setting 1 point 1 run 1 vdd 1.2 th 0.98 end 1 offset 2E-10 widenings 0 limit 1"
    echo "KALVT pulse setting 1 point 1 run 1 vdd 1.2 th 0.98 value 1.09439E-10 lo 1.08699E-10 relaxed 0 steps 0"
    echo "KALVT end"
} >"$log"
expect_output "two entries, three transients" "2 3" count_log "$log" 2

{ transient; constraint_line 0 0 0; echo "KALVT end"; } >"$work/one.log"
expect_output "one entry" "1 1" count_log "$work/one.log" 1
{ transient; echo "KALVT delay setting 0 point 0 run 0 vdd 1.2 th 0.98 tin 1E-10"; echo "KALVT end"; } >"$work/none.log"
expect_failure "no entry" count_log "$work/none.log" 1

expect_failure "point just past the session" count_log "$log" 1
expect_failure "session without a count of points" count_log "$log" 0
expect_failure "missing log" count_log "$work/absent/ngspice.log" 1
grep -v "KALVT end" "$log" >"$work/cut.log"
expect_failure "no end line" count_log "$work/cut.log" 2
sed 's/relaxed 1.78721E-10/relaxed 1.78721E-1O/' "$log" >"$work/garbled.log"
expect_failure "garbled relaxed" count_log "$work/garbled.log" 2
sed 's/ relaxed 1.78721E-10//' "$log" >"$work/norelaxed.log"
expect_failure "no relaxed field" count_log "$work/norelaxed.log" 2
sed 's/ run 0 / /' "$log" >"$work/norun.log"
expect_failure "no run field" count_log "$work/norun.log" 2
sed 's/ run 0 / run 0.5 /' "$log" >"$work/halfrun.log"
expect_failure "run not a count" count_log "$work/halfrun.log" 2
sed 's/ steps 11$/ steps/' "$log" >"$work/unpaired.log"
expect_failure "unpaired field" count_log "$work/unpaired.log" 2
sed 's/ steps 11$/ steps 11 run 3/' "$log" >"$work/tworuns.log"
expect_failure "two run fields" count_log "$work/tworuns.log" 2
sed 's/^KALVT constraint setting 0 point 0 /KALVT constraint setting 0 /' "$log" >"$work/nopoint.log"
expect_failure "no point field" count_log "$work/nopoint.log" 2
sed 's/ steps 11$/ steps 11 point 1/' "$log" >"$work/twopoints.log"
expect_failure "two point fields" count_log "$work/twopoints.log" 2
sed 's/ point 0 / point 0.5 /' "$log" >"$work/halfpoint.log"
expect_failure "point not a count" count_log "$work/halfpoint.log" 2

# RELAXED DELAY SPREAD

table_log "$work/flat.log" 7 7 1 flat
expect_output "all relaxed equal" "0 0.000 0" relaxed_spread "$work/flat.log" 7 7 1
table_log "$work/two.log" 7 7 1 column_two_wide
expect_output "widest column two" "0 18.000 2" relaxed_spread "$work/two.log" 7 7 1
table_log "$work/five.log" 7 7 1 column_five_wide
expect_output "widest column five" "0 18.000 5" relaxed_spread "$work/five.log" 7 7 1
table_log "$work/fivewider.log" 7 7 1 column_five_wider
expect_output "column five wider than two" "0 24.000 5" relaxed_spread "$work/fivewider.log" 7 7 1
table_log "$work/twowider.log" 7 7 1 column_two_wider
expect_output "column two wider than five" "0 24.000 2" relaxed_spread "$work/twowider.log" 7 7 1
table_log "$work/twofive.log" 7 7 2 two_then_five
expect_output "widest column by point" "0 24.000 2
1 24.000 5" relaxed_spread "$work/twofive.log" 7 7 2
table_log "$work/fivetwo.log" 7 7 2 five_then_two
expect_output "widest column by point, swapped" "0 24.000 5
1 24.000 2" relaxed_spread "$work/fivetwo.log" 7 7 2

sed 's/relaxed [^ ]*/relaxed 0/' "$work/two.log" >"$work/zero.log"
expect_output "all relaxed zero" "0 zero" relaxed_spread "$work/zero.log" 7 7 1
awk '/ point 1 /{ sub(/relaxed [^ ]*/, "relaxed 0") } 1' "$work/twofive.log" >"$work/pointzero.log"
expect_output "relaxed zero at one point" "0 24.000 2
1 zero" relaxed_spread "$work/pointzero.log" 7 7 2
awk '/ run 30 /{ sub(/relaxed [^ ]*/, "relaxed 0") } 1' "$work/flat.log" >"$work/onezero.log"
expect_output "one relaxed zero" "0 150.000 2" relaxed_spread "$work/onezero.log" 7 7 1

grep -v " run 48 " "$work/two.log" >"$work/short.log"
expect_failure "last run missing" relaxed_spread "$work/short.log" 7 7 1
grep -v " point 1 run 48 " "$work/twofive.log" >"$work/shortpoint.log"
expect_failure "last run of the second point missing" relaxed_spread "$work/shortpoint.log" 7 7 2
expect_failure "second point missing" relaxed_spread "$work/two.log" 7 7 2
expect_failure "point just past the session" relaxed_spread "$work/twofive.log" 7 7 1
expect_failure "session of no points" relaxed_spread "$work/two.log" 7 7 0
sed 's/ run 48 / run 49 /' "$work/two.log" >"$work/past.log"
expect_failure "run just past the table" relaxed_spread "$work/past.log" 7 7 1
sed 's/ run 48 / run 47 /' "$work/two.log" >"$work/twice.log"
expect_failure "run twice" relaxed_spread "$work/twice.log" 7 7 1
sed 's/ run 12 \(.*\) relaxed [^ ]*/ run 12 \1 relaxed -/' "$work/two.log" >"$work/dash.log"
expect_failure "garbled relaxed" relaxed_spread "$work/dash.log" 7 7 1
sed 's/ point 0 / /' "$work/two.log" >"$work/nopoint.log"
expect_failure "relaxed delay without point" relaxed_spread "$work/nopoint.log" 7 7 1
expect_failure "missing log" relaxed_spread "$work/absent.log" 7 7 1

# GRID

config "$work/ci.toml"
sed -i '1a constrained_points = 3' "$work/ci.toml"
expect_output "grid key" "7" grid_count "$work/ci.toml" constrained_points
expect_output "second grid key" "6" grid_count "$work/ci.toml" related_points
expect_failure "missing grid key" grid_count "$work/ci.toml" pulse_points
expect_failure "missing configuration" grid_count "$work/absent.toml" related_points
sed -i '/^related_points/a added_related = [0.066035, 0.248159, 0.5]' "$work/ci.toml"
expect_output "added points" "3" added_count "$work/ci.toml" added_related
expect_output "no added points" "0" added_count "$work/ci.toml" added_constrained
sed 's/^added_related = .*/added_related = []/' "$work/ci.toml" >"$work/empty.toml"
expect_output "empty added list" "0" added_count "$work/empty.toml" added_related
sed 's/^added_related = .*/added_related = [0.1, "0.2"]/' "$work/ci.toml" >"$work/garbled.toml"
expect_failure "garbled added list" added_count "$work/garbled.toml" added_related
sed '/^added_related/p' "$work/ci.toml" >"$work/twice.toml"
expect_failure "added list twice" added_count "$work/twice.toml" added_related
expect_failure "added list without configuration" added_count "$work/absent.toml" added_related

# SESSIONS

# Run folder of one binary after its setup run: cell_a runs p1 and p2, cell_b p1 alone.
run=$work/root/base
config "$run/configs/ci.toml"
runs=$run/build/runs
mkdir -p "$runs/cell_a/setup_rising-D-rise" "$runs/cell_b/setup_falling-D-fall" "$runs/cell_a/sensitivity-CLK"
printf 'cell\tsession\tpoints\tseconds\ncell_a\tsetup_rising-D-rise\t2\t30.5\ncell_b\tsetup_falling-D-fall\t1\t12.0\n' >"$run/setup-seconds.tsv"
list=$work/sessions.list
expect_output "setup sessions" "" assign_sessions base setup "$run" "$run/setup-seconds.tsv" "$list"
expect_output "listed sessions" "base setup cell_a setup_rising-D-rise 2 30.500
base setup cell_b setup_falling-D-fall 1 12.000" cat "$list"
expect_failure "session listed again" assign_sessions base setup "$run" "$run/setup-seconds.tsv" "$list"
expect_failure "session of another kind" assign_sessions base hold "$run" "$run/setup-seconds.tsv" "$list"

mkdir -p "$runs/cell_a/pulse-CLK-high" "$runs/cell_a/pulse-CLK-high-knee0" "$runs/cell_a/pulse-CLK-high-below" \
    "$runs/cell_a/pulse-CLK-low-knee0"
printf 'cell\tsession\tpoints\tseconds\ncell_a\tpulse-CLK-high\t2\t8.0\n' >"$run/pulse-seconds.tsv"
expect_output "pulse sessions" "" assign_sessions base pulse "$run" "$run/pulse-seconds.tsv" "$list"
expect_output "follow-ups without seconds" "base pulse cell_a pulse-CLK-high 2 8.000
base pulse cell_a pulse-CLK-high-below 2 0.000
base pulse cell_a pulse-CLK-high-knee0 2 0.000" grep pulse "$list"

expect_refused_table() {
    local name=$1 edit=$2
    sed "$edit" "$run/setup-seconds.tsv" >"$run/bad-seconds.tsv"
    expect_failure "$name" assign_sessions new setup "$run" "$run/bad-seconds.tsv" "$work/new.list"
}
expect_refused_table "session of three points for two" 's/\t2\t30\.5$/\t3\t30.5/'
expect_refused_table "session of two points for one" 's/\t1\t12\.0$/\t2\t12.0/'
expect_refused_table "garbled seconds" 's/\t30\.5$/\t3O.5/'
expect_refused_table "seconds line of three fields" 's/\t2\t30\.5$/\t30.5/'
expect_refused_table "seconds table of the old layout" '1s/.*/cell\tsession\tseconds/'
expect_refused_table "empty seconds table" '2,$d'
expect_refused_table "session without its folder" 's/setup_falling-D-fall/setup_falling-D-rise/'
expect_refused_table "cell outside the configuration" 's/^cell_b/cell_c/'
expect_failure "missing seconds table" assign_sessions new setup "$run" "$run/absent-seconds.tsv" "$work/new.list"

printf 'base setup cell_a setup_rising-D-rise 2 30.5\nbase setup cell_b setup_falling-D-fall 1 12.0\n' >"$work/two.list"
table_log "$runs/cell_a/setup_rising-D-rise/ngspice.log" 7 6 2 flat
expect_failure "session without ngspice.log" count_sessions "$work/two.list" "$work/root"
table_log "$runs/cell_b/setup_falling-D-fall/ngspice.log" 7 6 1 flat
expect_output "counted sessions" "base setup cell_a setup_rising-D-rise 2 30.5 84 84
base setup cell_b setup_falling-D-fall 1 12.0 42 42" count_sessions "$work/two.list" "$work/root"
printf 'base setup cell_b setup_rising-D-rise 1 30.5\n' >"$work/onepoint.list"
cp "$runs/cell_a/setup_rising-D-rise/ngspice.log" "$work/cell_a.log"
mkdir -p "$runs/cell_b/setup_rising-D-rise"
cp "$work/cell_a.log" "$runs/cell_b/setup_rising-D-rise/ngspice.log"
expect_failure "log of two points in a session of one" count_sessions "$work/onepoint.list" "$work/root"

cat >"$work/same.tsv" <<'TSV'
base setup cell_a s1 2 30.0 98 637
new setup cell_a s1 2 10.0 98 210
TSV
expect_output "same entries" "" compare_sessions "$work/same.tsv"
sed 's/^new setup cell_a s1 2 10.0 98/new setup cell_a s1 2 10.0 97/' "$work/same.tsv" >"$work/fewer.tsv"
expect_failure "fewer entries in new" compare_sessions "$work/fewer.tsv"
sed 's/^base setup cell_a s1 2 30.0 98/base setup cell_a s1 2 30.0 97/' "$work/same.tsv" >"$work/fewerbase.tsv"
expect_failure "fewer entries in base" compare_sessions "$work/fewerbase.tsv"
sed 's/^new setup cell_a s1 2 /new setup cell_a s1 3 /' "$work/same.tsv" >"$work/morepoints.tsv"
expect_failure "more points in new" compare_sessions "$work/morepoints.tsv"
{ cat "$work/same.tsv"; echo "new setup cell_a s2 2 1.0 2 13"; } >"$work/onlynew.tsv"
expect_failure "session only in new" compare_sessions "$work/onlynew.tsv"
{ cat "$work/same.tsv"; echo "base pulse cell_a s3 2 1.0 2 13"; } >"$work/onlybase.tsv"
expect_failure "session only in base" compare_sessions "$work/onlybase.tsv"
cat >"$work/knees.tsv" <<'TSV'
base pulse cell_a pulse-CLK-low 2 8.0 16 27
base pulse cell_a pulse-CLK-low-knee0 2 0.0 2 13
base pulse cell_a pulse-CLK-low-knee1 2 0.0 2 13
base pulse cell_a pulse-CLK-low-knee2 2 0.0 1 2
new pulse cell_a pulse-CLK-low 2 6.0 16 20
new pulse cell_a pulse-CLK-low-knee0 2 0.0 2 9
new pulse cell_a pulse-CLK-low-knee1 2 0.0 2 10
TSV
expect_output "knee only in base" "Knee sessions run by one binary only, counted in its pulse row:
- base cell_a/pulse-CLK-low-knee2, 1 entries" compare_sessions "$work/knees.tsv"
sed 's/^base/other/; s/^new/base/; s/^other/new/' "$work/knees.tsv" >"$work/kneesnew.tsv"
expect_output "knee only in new" "Knee sessions run by one binary only, counted in its pulse row:
- new cell_a/pulse-CLK-low-knee2, 1 entries" compare_sessions "$work/kneesnew.tsv"
sed 's/^new pulse cell_a pulse-CLK-low-knee1 2 0.0 2/new pulse cell_a pulse-CLK-low-knee1 2 0.0 1/' "$work/knees.tsv" >"$work/kneeentries.tsv"
expect_failure "knee with other entries" compare_sessions "$work/kneeentries.tsv"
grep -v "^new pulse cell_a pulse-CLK-low " "$work/knees.tsv" >"$work/kneeparent.tsv"
expect_failure "knee without its session" compare_sessions "$work/kneeparent.tsv"
sed 's/^base pulse cell_a pulse-CLK-low-knee2/base setup cell_a pulse-CLK-low-knee2/' "$work/knees.tsv" >"$work/kneekind.tsv"
expect_failure "knee outside pulse" compare_sessions "$work/kneekind.tsv"
sed 's/-knee2 /-knee /' "$work/knees.tsv" >"$work/kneebare.tsv"
expect_failure "knee without a step" compare_sessions "$work/kneebare.tsv"

sed 's/new setup/new hold/' "$work/same.tsv" >"$work/otherkind.tsv"
expect_failure "session under another kind" compare_sessions "$work/otherkind.tsv"

# RUNS

# Stand-in for kalvt: one session of cell_a a kind at both points, its seconds table, and an exit
# status from FAKE_STATUS; the pulse session has a knee.
fake=$work/fake-kalvt
cat >"$fake" <<'SH'
#!/usr/bin/env bash
[[ $# == 5 && $1 == characterise && $2 == --config && $3 == configs/ci.toml && -f configs/ci.toml && $4 == --session ]] || exit 2
mkdir -p "build/runs/cell_a/$5-x" build/runs/cell_a/sensitivity-CLK
echo "$5" >"build/runs/cell_a/$5-x/ngspice.log"
[[ $5 == pulse ]] && mkdir -p build/runs/cell_a/pulse-x-knee0
[[ -n ${FAKE_NO_TABLE:-} ]] || printf 'cell\tsession\tpoints\tseconds\ncell_a\t%s-x\t2\t1.5\n' "$5" >build/runs/seconds.tsv
exit "${FAKE_STATUS:-0}"
SH
chmod +x "$fake"
root=$work/runs
prepare_base() {
    rm -f "$work/runs.list" "$work/runs.tsv"
    prepare_run base "$work/configs" "$root"
}
mkdir -p "$work/configs"
config "$work/configs/ci.toml"
quiet_run() { run_binary "$@" >/dev/null; }
prepare_base
expect_output "fake runs" "" quiet_run base "$fake" "$root" "$work/runs.list" "$work/runs.tsv"
expect_output "fake sessions" "base setup cell_a setup-x 2 1.500
base hold cell_a hold-x 2 1.500
base recovery cell_a recovery-x 2 1.500
base removal cell_a removal-x 2 1.500
base pulse cell_a pulse-x 2 1.500
base pulse cell_a pulse-x-knee0 2 0.000" cat "$work/runs.list"
expect_output "fake times" "base setup base hold base recovery base removal base pulse" \
    awk 'NF == 5 && $3 ~ /^[0-9.]+$/ && $4 ~ /^[0-9.]+$/ && $5 ~ /^[0-9.]+$/ { printf "%s%s %s", sep, $1, $2; sep = " " }' "$work/runs.tsv"
expect_output "seconds table of each run kept" "hold-seconds.tsv pulse-seconds.tsv recovery-seconds.tsv removal-seconds.tsv setup-seconds.tsv" \
    bash -c "cd '$root/base' && ls *-seconds.tsv | paste -sd ' ' -"
prepare_base
expect_failure "failed run" env FAKE_STATUS=1 bash -c "source '$(dirname "${BASH_SOURCE[0]}")/searches.sh';
    run_binary base '$fake' '$root' '$work/runs.list' '$work/runs.tsv'"
prepare_base
expect_failure "run without seconds table" env FAKE_NO_TABLE=1 bash -c "source '$(dirname "${BASH_SOURCE[0]}")/searches.sh';
    run_binary base '$fake' '$root' '$work/runs.list' '$work/runs.tsv'"
prepare_base
expect_failure "missing binary" run_binary base "$work/absent" "$root" "$work/runs.list" "$work/runs.tsv"
rm -r "$root/base"
expect_failure "run folder not prepared" run_binary base "$fake" "$root" "$work/runs.list" "$work/runs.tsv"

# REPORT

report=$work/report
mkdir -p "$report/base/build/runs/cell_a/setup-1" "$report/base/build/runs/cell_a/removal-1" \
    "$report/base/build/runs/cell_a/pulse-1"
table_log "$report/base/build/runs/cell_a/setup-1/ngspice.log" 7 7 2 two_then_five
sed 's/relaxed [^ ]*/relaxed 0/' "$report/base/build/runs/cell_a/setup-1/ngspice.log" >"$report/base/build/runs/cell_a/removal-1/ngspice.log"
cp "$work/one.log" "$report/base/build/runs/cell_a/pulse-1/ngspice.log"
cat >"$work/report.list" <<'TXT'
base setup cell_a setup-1 2 10.0
base removal cell_a removal-1 2 10.0
base pulse cell_a pulse-1 2 1.0
new setup cell_a setup-1 2 5.0
TXT
scope=$(read_scope "$work/configs/ci.toml")
expected='Relaxed clock-to-output delay of the base run, largest spread over the 7 constrained slews of one related slew (column from 0)

| cell | session | point | spread (ps) | column |
|---|---|---|---:|---:|
| cell_a | setup-1 | p1 | 24.000 | 2 |
| cell_a | setup-1 | p2 | 24.000 | 5 |

Skipped, relaxed delay zero in every run (output-keeping checks):
- cell_a removal-1 at p1
- cell_a removal-1 at p2'
expect_output "relaxed report" "$expected" relaxed_report "$work/report.list" "$report" 7 7 "$scope"
sed 's/^base setup cell_a setup-1 2/base setup cell_a setup-1 1/' "$work/report.list" >"$work/onepoint.list"
expect_failure "relaxed report of a session of other points" relaxed_report "$work/onepoint.list" "$report" 7 7 "$scope"
grep -v " point 1 run 48 " "$report/base/build/runs/cell_a/removal-1/ngspice.log" >"$work/cut.log"
cp "$work/cut.log" "$report/base/build/runs/cell_a/removal-1/ngspice.log"
expect_failure "relaxed report of a short table" relaxed_report "$work/report.list" "$report" 7 7 "$scope"

{
    for binary in base new; do
        for kind in setup hold recovery removal pulse; do
            if [[ $binary == base ]]; then transients=637 seconds=100.0; else transients=196 seconds=25.0; fi
            [[ $kind == pulse ]] && transients=27 seconds=20.0
            echo "$binary $kind cell_a s-$kind 2 $seconds 49 $transients"
            [[ $kind == pulse ]] && echo "$binary $kind cell_a s-$kind-knee0 2 0.0 1 13"
        done
    done
} >"$work/table.tsv"
cat >"$work/times.tsv" <<'TSV'
base setup 190.0 10.0 60.0
base hold 100.0 0.0 30.0
base recovery 100.0 0.0 30.0
base removal 100.0 0.0 30.0
base pulse 20.0 0.0 10.0
new setup 130.0 2.5 40.0
new hold 30.0 2.5 10.0
new recovery 30.0 2.5 10.0
new removal 30.0 2.5 10.0
new pulse 20.0 0.0 10.0
TSV
expected='| kind | binary | sessions | entries | transients | transients/entry | table core-s | run core-s |
|---|---|---:|---:|---:|---:|---:|---:|
| setup | base | 1 | 49 | 637 | 13.00 | 100.0 | 200.0 |
| setup | new | 1 | 49 | 196 | 4.00 | 25.0 | 132.5 |
| hold | base | 1 | 49 | 637 | 13.00 | 100.0 | 100.0 |
| hold | new | 1 | 49 | 196 | 4.00 | 25.0 | 32.5 |
| recovery | base | 1 | 49 | 637 | 13.00 | 100.0 | 100.0 |
| recovery | new | 1 | 49 | 196 | 4.00 | 25.0 | 32.5 |
| removal | base | 1 | 49 | 637 | 13.00 | 100.0 | 100.0 |
| removal | new | 1 | 49 | 196 | 4.00 | 25.0 | 32.5 |
| pulse | base | 2 | 50 | 40 | 0.80 | 20.0 | 20.0 |
| pulse | new | 2 | 50 | 40 | 0.80 | 20.0 | 20.0 |
| constraint | base | 4 | 196 | 2548 | 13.00 | 400.0 | 500.0 |
| constraint | new | 4 | 196 | 784 | 4.00 | 100.0 | 230.0 |
| all | base | 6 | 246 | 2588 | 10.52 | 420.0 | 520.0 |
| all | new | 6 | 246 | 824 | 3.35 | 120.0 | 250.0 |

transients per constraint entry: base 13.00, new 4.00
ratio new/base table core-seconds, constraint kinds: 0.250
ratio new/base table core-seconds: 0.286
ratio new/base core-seconds of the runs (GNU time): 0.481'
expect_output "cost table" "$expected" cost_report "$work/table.tsv" "$work/times.tsv"

# Ratios with the larger table seconds on either side.
ratios() {
    cost_report "$1" "$2" | grep '^ratio'
}
sed 's/^new \([a-z]*\) cell_a s-\([a-z]*\) 2 25\.0 /new \1 cell_a s-\2 2 400.0 /' "$work/table.tsv" >"$work/newlarger.tsv"
expect_output "new larger" "ratio new/base table core-seconds, constraint kinds: 4.000
ratio new/base table core-seconds: 3.857
ratio new/base core-seconds of the runs (GNU time): 0.481" ratios "$work/newlarger.tsv" "$work/times.tsv"

grep -v "new pulse" "$work/times.tsv" >"$work/notime.tsv"
expect_failure "missing time" cost_report "$work/table.tsv" "$work/notime.tsv"
{ cat "$work/times.tsv"; echo "new pulse 1.0 0.0 1.0"; } >"$work/twotimes.tsv"
expect_failure "time twice" cost_report "$work/table.tsv" "$work/twotimes.tsv"
sed 's/new hold 30.0/new hold 3O.0/' "$work/times.tsv" >"$work/garbledtime.tsv"
expect_failure "garbled time" cost_report "$work/table.tsv" "$work/garbledtime.tsv"
sed 's/^base \([a-z]*\) [0-9.]* [0-9.]*/base \1 0.0 0.0/' "$work/times.tsv" >"$work/zerotime.tsv"
expect_failure "base without CPU time" cost_report "$work/table.tsv" "$work/zerotime.tsv"
sed 's/^base \([a-z]*\) cell_a s-\([a-z]*\) 2 100\.0 /base \1 cell_a s-\2 2 0.0 /' "$work/table.tsv" >"$work/zeroseconds.tsv"
expect_failure "base table sessions without seconds" cost_report "$work/zeroseconds.tsv" "$work/times.tsv"
grep -v "new removal" "$work/table.tsv" >"$work/nokind.tsv"
expect_failure "kind without entries" cost_report "$work/nokind.tsv" "$work/times.tsv"
sed 's/new hold cell_a s-hold 2 25.0 49 196/new hold cell_a s-hold 2 25.0 49/' "$work/table.tsv" >"$work/short.tsv"
expect_failure "garbled session line" cost_report "$work/short.tsv" "$work/times.tsv"
sed 's/new hold cell_a s-hold 2 25.0 /new hold cell_a s-hold 2 25.0s /' "$work/table.tsv" >"$work/garbledseconds.tsv"
expect_failure "garbled session seconds" cost_report "$work/garbledseconds.tsv" "$work/times.tsv"

finish_tests
