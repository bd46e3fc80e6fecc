#!/usr/bin/env bash
set -euo pipefail

source "$(dirname "${BASH_SOURCE[0]}")/points.sh"
source "$(dirname "${BASH_SOURCE[0]}")/test_common.sh"

start_tests

# FIXTURES

result_line() {
    local kind=$1 point=$2 run=$3
    case $kind in
        constraint) echo "KALVT constraint setting $point point $point run $run vdd 1.2 th 0.98 value 1.20172E-10 hi 1.21094E-10 lo 1.17188E-10 span 3.90625E-12 interpolated 1 relaxed 1.78721E-10 steps 9 runs 10 widenings 0 bounded 1" ;;
        delay) echo "KALVT delay setting $point point $point run $run edge 1 vdd 1.2 th 0.98 tin 7.155E-10 delay1 8.60787E-10 slew1 1.66345E-11" ;;
        pulse) echo "KALVT pulse setting $point point $point run $run vdd 1.2 th 0.98 value 1.09439E-10 relaxed 0 steps 0" ;;
        input) echo "KALVT input setting $point point $point run $run vdd 1.2 th 0.98 cap 1.52E-15" ;;
        leakage) echo "KALVT leakage setting $point point $point run $run vdd 1.2 power 3.31E-11" ;;
    esac
}

# Session log with KIND result lines. Each block POINT:TRANSIENTS:RESULTS gives that many
# transients and then that many result lines at the point; the log ends with its end line.
session_log() {
    local file=$1 kind=$2 block point transients results n
    shift 2
    mkdir -p "$(dirname "$file")"
    : >"$file"
    for block in "$@"; do
        IFS=: read -r point transients results <<<"$block"
        for ((n = 0; n < transients; n++)); do
            transient >>"$file"
        done
        for ((n = 0; n < results; n++)); do
            result_line "$kind" "$point" "$n" >>"$file"
        done
    done
    echo "KALVT end" >>"$file"
    echo "Note: Dynamic gmin stepping completed" >>"$file"
}

# The nominal point p1 comes second in the configuration and first in every session.
config() {
    local file=$1
    mkdir -p "$(dirname "$file")"
    cat >"$file" <<'TOML'
[library]
cells = ["cell_a", "cell_b"]
prefix = "kalvt_sg13g2_seq"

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

# SCOPE

config "$work/scope/ci.toml"
scope='prefix kalvt_sg13g2_seq
point p1 cell_a cell_b
point p2 cell_a'
expect_output "scope in session order" "$scope" read_scope "$work/scope/ci.toml"
cp "$work/scope/ci.toml" "$work/scope/same.toml"
expect_output "same scope on both sides" "$scope" compare_scopes "$work/scope/ci.toml" "$work/scope/same.toml"
sed 's/^cells = \["cell_a"\]$/cells = ["cell_a", "cell_b"]/' "$work/scope/ci.toml" >"$work/scope/cells.toml"
expect_failure "other cells at a point" compare_scopes "$work/scope/ci.toml" "$work/scope/cells.toml"
expect_failure "other cells at a point, sides swapped" compare_scopes "$work/scope/cells.toml" "$work/scope/ci.toml"
printf '\n[[point]]\nname = "p3"\nprocess = "tt"\nvdd = 1.08\ntemperature = -40\nsetting = "yield"\n' |
    cat "$work/scope/ci.toml" - >"$work/scope/more.toml"
expect_failure "one more point" compare_scopes "$work/scope/ci.toml" "$work/scope/more.toml"
sed 's/^prefix = .*/prefix = "other"/' "$work/scope/ci.toml" >"$work/scope/prefix.toml"
expect_failure "other library prefix" compare_scopes "$work/scope/ci.toml" "$work/scope/prefix.toml"
sed '0,/process = "tt"/s//process = "ss"/' "$work/scope/ci.toml" >"$work/scope/ss.toml"
expect_failure "point off the typical models" read_scope "$work/scope/ss.toml"
sed 's/^cells = \["cell_a", "cell_b"\]$/cells = ["cell_a", "cell_b", "cell_c"]/;
    s/^name = "p1"$/name = "p1"\ncells = ["cell_a", "cell_b"]/' "$work/scope/ci.toml" >"$work/scope/unbuilt.toml"
expect_failure "cell that no point builds" read_scope "$work/scope/unbuilt.toml"
sed 's/^prefix = "kalvt_sg13g2_seq"$/prefix = "kalvt_sg13g2_seq/' "$work/scope/ci.toml" >"$work/scope/garbled.toml"
expect_failure "garbled configuration" read_scope "$work/scope/garbled.toml"
sed '/^prefix/d' "$work/scope/ci.toml" >"$work/scope/noprefix.toml"
expect_failure "configuration without prefix" read_scope "$work/scope/noprefix.toml"
expect_failure "missing configuration" read_scope "$work/scope/absent.toml"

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

# RUN FIGURES

# Run folder of one binary. cell_a runs p1 and p2 (points 0 and 1), cell_b runs p1 alone.
# Hand count, by point: transients (results) of each folder, and the session's seconds shared
# by transients.
#   setup        20 s  p1 6 (2)  p2 2 (2)             -> 15.0 + 5.0
#   hold          8 s  p1 3 (1)  p2 1 (1)             -> 6.0 + 2.0
#   clear        30 s  p1 12 + 2 sides  p2 4 + 2 sides -> 21.0 + 9.0
#   edge          6 s  p1 3  p2 3                     -> 3.0 + 3.0
#   input         2 s  p1 1  p2 1                     -> 1.0 + 1.0
#   leakage       1 s  p1 1  p2 1                     -> 0.5 + 0.5
#   pulse        12 s  p1 2 + 1 knee0 + 1 below, p2 2 + 1 knee0 + 2 knee1 + 1 below -> 4.8 + 7.2
# cell_a p1: 10 sessions, 3 constraint entries over 9 transients, 14 clear transients, 51.3 s.
# cell_a p2: 11 sessions, 3 entries over 3 transients, 6 clear transients, 27.7 s.
# cell_b p1: 3 sessions, 2 entries over 4 transients, 3.5 + 1.5 + 0.5 = 5.5 s.
make_run() {
    local run=$1 runs=$1/build/runs
    rm -rf "$run"
    mkdir -p "$runs"
    config "$run/configs/ci.toml"
    cat >"$runs/seconds.tsv" <<'TSV'
cell	session	points	seconds
cell_a	delay-clear-RESET_B	2	30.0
cell_a	delay-edge-CLK	2	6.0
cell_a	hold_rising-D-fall	2	8.0
cell_a	input-D	2	2.0
cell_a	leakage	2	1.0
cell_a	pulse-CLK-high	2	12.0
cell_a	setup_rising-D-rise	2	20.0
cell_b	leakage	1	0.5
cell_b	pulse-GATE-high	1	1.5
cell_b	setup_falling-D-rise	1	3.5
TSV
    session_log "$runs/cell_a/setup_rising-D-rise/ngspice.log" constraint 0:6:2 1:2:2
    session_log "$runs/cell_a/hold_rising-D-fall/ngspice.log" constraint 0:3:1 1:1:1
    session_log "$runs/cell_a/delay-clear-RESET_B/ngspice.log" delay 0:12:1 1:4:1
    session_log "$runs/cell_a/delay-clear-RESET_B-sides/ngspice.log" delay 0:2:1 1:2:1
    session_log "$runs/cell_a/delay-edge-CLK/ngspice.log" delay 0:3:2 1:3:2
    session_log "$runs/cell_a/input-D/ngspice.log" input 0:1:1 1:1:1
    session_log "$runs/cell_a/leakage/ngspice.log" leakage 0:1:1 1:1:1
    session_log "$runs/cell_a/pulse-CLK-high/ngspice.log" pulse 0:2:8 1:2:8
    session_log "$runs/cell_a/pulse-CLK-high-knee0/ngspice.log" pulse 0:1:1 1:1:1
    session_log "$runs/cell_a/pulse-CLK-high-knee1/ngspice.log" pulse 1:2:1
    session_log "$runs/cell_a/pulse-CLK-high-below/ngspice.log" pulse 0:1:1 1:1:1
    session_log "$runs/cell_b/setup_falling-D-rise/ngspice.log" constraint 0:4:2
    session_log "$runs/cell_b/pulse-GATE-high/ngspice.log" pulse 0:1:8
    session_log "$runs/cell_b/leakage/ngspice.log" leakage 0:1:1

    # yield stage and checks, left out
    session_log "$runs/cell_a/sensitivity-CLK/ngspice.log" delay 0:50:1
    session_log "$runs/cell_a/corners-CLK/ngspice.log" delay 0:50:1
    session_log "$runs/cell_a/p2-unseen-setup_rising-D-rise-inside/ngspice.log" constraint 0:50:1
    session_log "$runs/cell_a/p2-fresh-delay-edge-CLK/ngspice.log" delay 0:50:1
    echo "folder	points	seconds" >"$runs/sensitivity-seconds.tsv"

    liberty "$run/build/lib/${prefix}_p1.lib" 7 9
    liberty "$run/build/lib/${prefix}_p2.lib" 2 3
}

prefix=kalvt_sg13g2_seq
run=$work/run
make_run "$run"
figures='point base p1 cell_a 10 3 9 63 14 51.300
point base p1 cell_b 3 2 4 0 0 5.500
point base p2 cell_a 11 3 3 6 6 27.700
kind base delay 1 0 6 6.000
kind base clear 1 1 20 30.000
kind base constraint 3 0 16 31.500
kind base pulse 2 3 11 13.500
kind base input 1 0 2 2.000
kind base leakage 2 0 3 1.500'
expect_output "run figures" "$figures" run_figures base "$run"

# A session's seconds follow the point with more transients, whichever it is.
seconds_of() {
    run_figures base "$run" | awk '$1 == "point" && $4 == "cell_a" { print $3, $10 }' | paste -sd ' ' -
}
make_run "$run"
session_log "$run/build/runs/cell_a/setup_rising-D-rise/ngspice.log" constraint 0:2:2 1:6:2
expect_output "setup seconds mostly at p2" "p1 41.300 p2 37.700" seconds_of
session_log "$run/build/runs/cell_a/setup_rising-D-rise/ngspice.log" constraint 0:7:2 1:1:2
expect_output "setup seconds mostly at p1" "p1 53.800 p2 25.200" seconds_of

# Fresh run folder with one fault, which run_figures must refuse.
expect_refused() {
    local name=$1
    shift
    make_run "$run"
    "$@"
    expect_failure "$name" run_figures base "$run"
}

drop_clear_sessions() {
    rm -r "$run/build/runs/cell_a/delay-clear-RESET_B" "$run/build/runs/cell_a/delay-clear-RESET_B-sides"
    sed -i '/delay-clear/d' "$run/build/runs/seconds.tsv"
}
seconds_line() {
    sed -i "$1" "$run/build/runs/seconds.tsv"
}
log_of() {
    echo "$run/build/runs/$1/ngspice.log"
}

expect_refused "no seconds table" rm "$run/build/runs/seconds.tsv"
expect_refused "garbled seconds" seconds_line 's/^cell_a\tleakage\t2\t1\.0$/cell_a\tleakage\t2\t1.0s/'
expect_refused "seconds line of three fields" seconds_line 's/^cell_a\tleakage\t2\t1\.0$/cell_a\tleakage\t1.0/'
expect_refused "seconds line of five fields" seconds_line 's/^cell_a\tleakage\t2\t1\.0$/cell_a\tleakage\t2\t1.0\t3/'
expect_refused "point count not a count" seconds_line 's/^cell_a\tleakage\t2\t/cell_a\tleakage\t2.0\t/'
expect_refused "seconds table of the old layout" seconds_line '1s/.*/cell\tsession\tseconds/'
expect_refused "seconds table without header" seconds_line '1d'
expect_refused "session twice" seconds_line '$a cell_b\tleakage\t1\t0.3'
expect_refused "blank line" seconds_line '$a\\'
expect_refused "empty seconds table" seconds_line '2,$d'
expect_refused "session of three points for two" seconds_line 's/^cell_a\tleakage\t2\t/cell_a\tleakage\t3\t/'
expect_refused "session of one point for two" seconds_line 's/^cell_a\tleakage\t2\t/cell_a\tleakage\t1\t/'
expect_refused "cell outside the configuration" seconds_line '$a cell_c\tleakage\t1\t0.3'
expect_refused "cell without a session" seconds_line '/^cell_b/d'
expect_refused "session of no known kind" \
    eval 'session_log "$(log_of cell_b/bogus)" delay 0:1:1; seconds_line "\$a cell_b\tbogus\t1\t0.3"'
expect_refused "session without its folder" seconds_line '$a cell_b\tinput-D\t1\t0.3'

expect_refused "point just past the session's two" \
    session_log "$(log_of cell_a/leakage)" leakage 0:1:1 1:1:1 2:1:1
expect_refused "point just past the session's one" \
    session_log "$(log_of cell_b/leakage)" leakage 0:1:1 1:1:1
expect_refused "knee at a point past the session" \
    session_log "$(log_of cell_a/pulse-CLK-high-knee1)" pulse 2:2:1
expect_refused "session without one of its points" \
    session_log "$(log_of cell_a/input-D)" input 1:2:1
expect_refused "result line without a point" sed -i 's/ point 1 / /' "$(log_of cell_a/input-D)"
expect_refused "transients after the last result line" \
    sed -i 's/^KALVT end$/Initial Transient Solution\nKALVT end/' "$(log_of cell_a/leakage)"
expect_refused "log without end line" sed -i '/KALVT end/d' "$(log_of cell_a/leakage)"
expect_refused "knee log without end line" sed -i '/KALVT end/d' "$(log_of cell_a/pulse-CLK-high-knee0)"
expect_refused "constraint log without result lines" sed -i '/^KALVT constraint/d' "$(log_of cell_b/setup_falling-D-rise)"
expect_refused "constraint log of delay lines" \
    session_log "$(log_of cell_b/setup_falling-D-rise)" delay 0:4:2
expect_refused "missing log" rm "$(log_of cell_a/delay-edge-CLK)"
expect_refused "missing sides log" rm "$(log_of cell_a/delay-clear-RESET_B-sides)"
expect_refused "missing library" rm "$run/build/lib/${prefix}_p2.lib"
expect_refused "library without the cell" \
    sed -i 's/cell (cell_b)/cell (cell_c)/' "$run/build/lib/${prefix}_p1.lib"
expect_refused "clear session of a cell without clear arc" \
    eval 'session_log "$(log_of cell_b/delay-clear-RESET)" delay 0:4:1; seconds_line "\$a cell_b\tdelay-clear-RESET\t1\t2.0"'
expect_refused "clear arc without clear session" drop_clear_sessions
expect_refused "folder of the old layout" session_log "$(log_of cell_a/p1-setup_rising-D-rise)" constraint 0:5:1
expect_refused "folder of no session" session_log "$(log_of cell_a/pulse-CLK-low-knee0)" pulse 0:1:1
expect_refused "cell folder of another model corner" session_log "$(log_of cell_a-ss/leakage)" leakage 0:1:1
expect_refused "run of a point off the typical models" \
    sed -i '0,/process = "tt"/s//process = "ss"/' "$run/configs/ci.toml"
expect_refused "run without configuration" rm "$run/configs/ci.toml"

# COUNT MODE

make_run "$run"
expected='| point | cell | binary | sessions | constraint entries | transients/constraint entry | clear transients/clear entry | table core-s |
|---|---|---|---:|---:|---:|---:|---:|
| p1 | cell_a | run | 10 | 3 | 3.00 | 0.22 | 51.3 |
| p1 | cell_b | run | 3 | 2 | 2.00 | - | 5.5 |
| p2 | cell_a | run | 11 | 3 | 1.00 | 1.00 | 27.7 |

| kind | binary | sessions | follow-up sessions | transients | table core-s |
|---|---|---:|---:|---:|---:|
| delay | run | 1 | 0 | 6 | 6.0 |
| clear | run | 1 | 1 | 20 | 30.0 |
| constraint | run | 3 | 0 | 16 | 31.5 |
| pulse | run | 2 | 3 | 11 | 13.5 |
| input | run | 1 | 0 | 2 | 2.0 |
| leakage | run | 2 | 0 | 3 | 1.5 |
| all | run | 10 | 4 | 58 | 84.5 |'
expect_output "count report" "$expected" main --count "$run"
expect_failure "count without a folder" main --count
expect_failure "count of a folder without build" main --count "$work/absent"
rm "$run/build/lib/${prefix}_p1.lib"
expect_failure "count without a library" main --count "$run"

# REPORT

cat >"$work/figures.txt" <<'TXT'
point base nominal cell_a 9 98 490 63 504 300.0
point base nominal cell_b 5 98 392 0 0 100.0
point base yield cell_a 9 98 490 63 504 200.0
point base yield cell_b 5 98 392 0 0 100.0
kind base delay 3 0 900 150.0
kind base constraint 4 0 1764 500.0
kind base pulse 1 4 20 50.0
point new nominal cell_a 10 98 196 63 252 150.0
point new nominal cell_b 5 98 196 0 0 50.0
point new yield cell_a 10 98 245 63 315 180.0
point new yield cell_b 5 98 196 0 0 70.0
kind new delay 3 0 900 150.0
kind new constraint 4 0 833 250.0
kind new pulse 1 6 24 50.0
TXT
cat >"$work/times.txt" <<'TXT'
new 600.0 30.0 200.0
base 1000.0 50.0 300.0
TXT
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

| kind | binary | sessions | follow-up sessions | transients | table core-s |
|---|---|---:|---:|---:|---:|
| delay | base | 3 | 0 | 900 | 150.0 |
| delay | new | 3 | 0 | 900 | 150.0 |
| constraint | base | 4 | 0 | 1764 | 500.0 |
| constraint | new | 4 | 0 | 833 | 250.0 |
| pulse | base | 1 | 4 | 20 | 50.0 |
| pulse | new | 1 | 6 | 24 | 50.0 |
| all | base | 8 | 4 | 2684 | 700.0 |
| all | new | 8 | 6 | 1757 | 450.0 |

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
printf 'point base p cell 1 1 1 0 0 200.0\npoint new p cell 1 1 1 0 0 100.0\nkind base leakage 1 0 1 1.0\nkind new leakage 1 0 1 1.0\n' >"$work/baselarger.txt"
printf 'base 150.0 50.0 10.0\nnew 90.0 10.0 10.0\n' >"$work/baselarger.time"
expect_output "base larger" "ratio new/base table-session core-seconds, p: 0.500
ratio new/base table-session core-seconds, all points: 0.500
ratio new/base core-seconds of the whole run (GNU time): 0.500" ratios "$work/baselarger.txt" "$work/baselarger.time"
printf 'point base p cell 1 1 1 0 0 100.0\npoint new p cell 1 1 1 0 0 200.0\nkind base leakage 1 0 1 1.0\nkind new leakage 1 0 1 1.0\n' >"$work/newlarger.txt"
printf 'base 90.0 10.0 10.0\nnew 150.0 50.0 10.0\n' >"$work/newlarger.time"
expect_output "new larger" "ratio new/base table-session core-seconds, p: 2.000
ratio new/base table-session core-seconds, all points: 2.000
ratio new/base core-seconds of the whole run (GNU time): 2.000" ratios "$work/newlarger.txt" "$work/newlarger.time"

grep -v '^point new yield cell_b' "$work/figures.txt" >"$work/nocell.txt"
expect_failure "figures of one binary missing" cost_report "$work/nocell.txt" "$work/times.txt"
{ cat "$work/figures.txt"; echo "point new yield cell_b 5 98 196 0 0 70.0"; } >"$work/twice.txt"
expect_failure "figures twice" cost_report "$work/twice.txt" "$work/times.txt"
sed 's/^point new yield cell_b 5 98 196 0 0 70.0/point new yield cell_b 5 98 196 0 0/' "$work/figures.txt" >"$work/short.txt"
expect_failure "garbled figures" cost_report "$work/short.txt" "$work/times.txt"
sed 's/^point new nominal cell_b 5 98/point new nominal cell_b 5 0/' "$work/figures.txt" >"$work/noentries.txt"
expect_failure "no constraint entries" cost_report "$work/noentries.txt" "$work/times.txt"
sed 's/^point base nominal cell_a 9 98 490 63 504 300.0/point base nominal cell_a 9 98 490 63 504 0.0/;
    s/^point base nominal cell_b 5 98 392 0 0 100.0/point base nominal cell_b 5 98 392 0 0 0.0/' "$work/figures.txt" >"$work/zero.txt"
expect_failure "base point without time" cost_report "$work/zero.txt" "$work/times.txt"
grep -v '^kind new pulse' "$work/figures.txt" >"$work/nokind.txt"
expect_failure "kind of one binary missing" cost_report "$work/nokind.txt" "$work/times.txt"
sed 's/^kind new pulse 1 6 24 50.0/kind new pulse 1 6 24/' "$work/figures.txt" >"$work/shortkind.txt"
expect_failure "garbled kind line" cost_report "$work/shortkind.txt" "$work/times.txt"
{ cat "$work/figures.txt"; echo "kind new pulse 1 6 24 50.0"; } >"$work/twicekind.txt"
expect_failure "kind twice" cost_report "$work/twicekind.txt" "$work/times.txt"
sed 's/^point new /point other /' "$work/figures.txt" >"$work/otherbinary.txt"
expect_failure "figures of an unknown binary" cost_report "$work/otherbinary.txt" "$work/times.txt"
{ cat "$work/figures.txt"; echo "stray line"; } >"$work/stray.txt"
expect_failure "stray line" cost_report "$work/stray.txt" "$work/times.txt"
grep -v '^new' "$work/times.txt" >"$work/onetime.txt"
expect_failure "missing time" cost_report "$work/figures.txt" "$work/onetime.txt"
expect_failure "missing times file" cost_report "$work/figures.txt" "$work/absent.txt"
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
