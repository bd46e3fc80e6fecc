#!/usr/bin/env bash
set -euo pipefail
export LC_ALL=C

source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

TOLERANCE_PS=2
TIME=/usr/bin/time
RUNNING=() # process groups of the runs still going

fail() {
    echo "points.sh: $*" >&2
    exit 1
}

# LIBRARIES

# Entries of the cell_fall table of the clear arc of pin Q, from its index_1 and index_2; 0 when
# the cell has no clear arc on Q.
clear_entries() {
    local library=$1 cell=$2
    [[ -f $library ]] || fail "no library $library"
    awk -v cell="$cell" '
        function bad(reason) {
            printf "%s: %s\n", FILENAME, reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        function entries(line) {
            sub(/^[^"]*"/, "", line)
            sub(/".*$/, "", line)
            return split(line, part, ",")
        }
        function under_q(top) {
            return group[top] == "timing" && group[top - 1] == "pin" && value[top - 1] == "Q" &&
                group[top - 2] == "cell" && value[top - 2] == cell
        }
        /^[ \t]*[A-Za-z_0-9]+[ \t]*\(.*\)[ \t]*\{/ {
            name = $0
            sub(/^[ \t]*/, "", name)
            sub(/[ \t]*\(.*$/, "", name)
            text = $0
            sub(/^[^(]*\(/, "", text)
            sub(/\).*$/, "", text)
            gsub(/[" \t]/, "", text)
            depth++
            group[depth] = name
            value[depth] = text
            if (name == "cell" && text == cell) seen = 1
            if (name == "timing") {
                clear = 0
                rows = 0
                columns = 0
            }
            next
        }
        /^[ \t]*\}/ {
            if (under_q(depth) && clear) {
                if (found) bad(cell " has two clear arcs on Q")
                if (rows == 0 || columns == 0) bad(cell " has a clear arc on Q without index_1 and index_2 in cell_fall")
                found = rows * columns
            }
            depth--
            next
        }
        /^[ \t]*timing_type[ \t]*:[ \t]*clear[ \t]*;/ && under_q(depth) { clear = 1 }
        /^[ \t]*index_1[ \t]*\(/ && group[depth] == "cell_fall" && under_q(depth - 1) { rows = entries($0) }
        /^[ \t]*index_2[ \t]*\(/ && group[depth] == "cell_fall" && under_q(depth - 1) { columns = entries($0) }
        END {
            if (failed) exit 1
            if (!seen) bad("no cell " cell)
            print found + 0
        }
    ' "$library" || fail "cannot read the clear arc of $cell in $library"
}

# FIGURES

# Prints the figures of one run folder, read with its own configs/ci.toml: "point BINARY POINT CELL
# SESSIONS CONSTRAINT_ENTRIES CONSTRAINT_TRANSIENTS CLEAR_ENTRIES CLEAR_TRANSIENTS SECONDS" for every
# point and cell, then "kind BINARY KIND SESSIONS FOLLOW_UPS TRANSIENTS SECONDS" for every session kind.
run_figures() {
    local binary=$1 run=$2 config=$2/configs/ci.toml scope prefix counts tag rest library entries
    local point cell sessions constraint_entries constraint_transients clear_sessions clear_transients seconds
    scope=$(read_scope "$config") || exit 1
    prefix=$(awk '$1 == "prefix" { print $2 }' <<<"$scope")
    counts=$(python3 "$BENCH_DIR/run_folder.py" figures --config "$config" --run "$run") ||
        fail "$binary: cannot count the run folder $run"

    while read -r tag rest; do
        case $tag in
            point)
                read -r point cell sessions constraint_entries constraint_transients clear_sessions clear_transients seconds <<<"$rest"
                library=$run/build/lib/${prefix}_$point.lib
                [[ -f $library ]] || fail "$binary: no library $library"
                entries=$(clear_entries "$library" "$cell") || exit 1
                ((constraint_entries > 0)) || fail "$binary $point $cell: no constraint session ran"
                if ((entries == 0 && clear_sessions > 0)); then
                    fail "$binary $point $cell: clear sessions ran and the library has no clear arc on Q"
                fi
                if ((entries > 0 && clear_sessions == 0)); then
                    fail "$binary $point $cell: the library has a clear arc on Q and no clear session ran"
                fi
                echo "point $binary $point $cell $sessions $constraint_entries $constraint_transients $entries $clear_transients $seconds"
                ;;
            kind) echo "kind $binary $rest" ;;
            *) fail "$binary: garbled count line: $tag $rest" ;;
        esac
    done <<<"$counts"
}

# REPORT

# Prints the point and kind tables from the lines of run_figures of every binary in BINARIES and,
# where TIMES holds the GNU times ("BINARY USER SYSTEM WALL") of base and new, the ratios and the
# times. Nothing is printed unless every figure is there.
render_figures() {
    local figures=$1 times=$2 binaries=$3
    awk -v times="$times" -v binaries="$binaries" '
        function bad(reason) {
            print reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        function count(text) {
            return text ~ /^[0-9]+$/
        }
        function number(text) {
            return text ~ /^[0-9]+(\.[0-9]+)?$/
        }
        function per(part, whole) {
            return whole > 0 ? sprintf("%.2f", part / whole) : "-"
        }
        BEGIN {
            sides = split(binaries, binary, " ")
            for (b = 1; b <= sides; b++) known[binary[b]] = 1
        }
        times != "" && FILENAME == times {
            if (NF != 4 || !number($2) || !number($3) || !number($4)) bad("garbled time line: " $0)
            if (!($1 in known)) bad("time of an unknown binary: " $0)
            if ($1 in user) bad("two times for " $1)
            user[$1] = $2
            kernel[$1] = $3
            wall[$1] = $4
            next
        }
        $1 == "point" {
            if (NF != 10 || !($2 in known)) bad("garbled figures line: " $0)
            for (i = 5; i <= 9; i++)
                if (!count($i)) bad("garbled figures line: " $0)
            if (!number($10)) bad("garbled figures line: " $0)
            key = $2 SUBSEP $3 SUBSEP $4
            if (key in seconds) bad("two figures lines for " $2 " " $3 " " $4)
            if (!($3 in point_seen)) {
                point[++points] = $3
                point_seen[$3] = 1
            }
            if (!(($3, $4) in cell_seen)) {
                cell[$3, ++cells[$3]] = $4
                cell_seen[$3, $4] = 1
            }
            sessions[key] = $5
            entries[key] = $6
            transients[key] = $7
            clear_entries[key] = $8
            clear_transients[key] = $9
            seconds[key] = $10
            next
        }
        $1 == "kind" {
            if (NF != 7 || !($2 in known) || !count($4) || !count($5) || !count($6) || !number($7)) bad("garbled kind line: " $0)
            key = $2 SUBSEP $3
            if (key in kind_seconds) bad("two kind lines for " $2 " " $3)
            if (!($3 in kind_seen)) {
                kind[++kinds] = $3
                kind_seen[$3] = 1
            }
            kind_sessions[key] = $4
            kind_follow_ups[key] = $5
            kind_transients[key] = $6
            kind_seconds[key] = $7
            next
        }
        { bad("garbled figures line: " $0) }
        END {
            if (failed) exit 1
            if (points == 0) bad("no figures")
            if (kinds == 0) bad("no kind figures")
            for (p = 1; p <= points; p++)
                for (c = 1; c <= cells[point[p]]; c++)
                    for (b = 1; b <= sides; b++) {
                        key = binary[b] SUBSEP point[p] SUBSEP cell[point[p], c]
                        label = binary[b] " " point[p] " " cell[point[p], c]
                        if (!(key in seconds)) bad("no figures for " label)
                        if (entries[key] == 0) bad("no constraint entries for " label)
                        if (clear_entries[key] == 0 && clear_transients[key] > 0) bad("clear transients without clear entries for " label)
                        point_seconds[binary[b], point[p]] += seconds[key]
                        total[binary[b]] += seconds[key]
                    }
            for (k = 1; k <= kinds; k++)
                for (b = 1; b <= sides; b++)
                    if (!((binary[b], kind[k]) in kind_seconds)) bad("no " kind[k] " figures for " binary[b])
            if (times != "") {
                for (b = 1; b <= sides; b++)
                    if (!(binary[b] in user)) bad("no time for " binary[b])
                if (user["base"] + kernel["base"] <= 0) bad("base used no CPU time")
                for (p = 1; p <= points; p++)
                    if (point_seconds["base", point[p]] <= 0) bad("the base table sessions of " point[p] " took no time")
            }

            print "| point | cell | binary | sessions | constraint entries | transients/constraint entry | clear transients/clear entry | table core-s |"
            print "|---|---|---|---:|---:|---:|---:|---:|"
            for (p = 1; p <= points; p++)
                for (c = 1; c <= cells[point[p]]; c++)
                    for (b = 1; b <= sides; b++) {
                        key = binary[b] SUBSEP point[p] SUBSEP cell[point[p], c]
                        printf "| %s | %s | %s | %d | %d | %s | %s | %.1f |\n", point[p], cell[point[p], c], binary[b],
                            sessions[key], entries[key], per(transients[key], entries[key]),
                            per(clear_transients[key], clear_entries[key]), seconds[key]
                    }
            print ""
            print "| kind | binary | sessions | follow-up sessions | transients | table core-s |"
            print "|---|---|---:|---:|---:|---:|"
            for (k = 1; k <= kinds; k++)
                for (b = 1; b <= sides; b++) {
                    key = binary[b] SUBSEP kind[k]
                    printf "| %s | %s | %d | %d | %d | %.1f |\n", kind[k], binary[b], kind_sessions[key],
                        kind_follow_ups[key], kind_transients[key], kind_seconds[key]
                    all_sessions[binary[b]] += kind_sessions[key]
                    all_follow_ups[binary[b]] += kind_follow_ups[key]
                    all_transients[binary[b]] += kind_transients[key]
                    all_seconds[binary[b]] += kind_seconds[key]
                }
            for (b = 1; b <= sides; b++)
                printf "| all | %s | %d | %d | %d | %.1f |\n", binary[b], all_sessions[binary[b]],
                    all_follow_ups[binary[b]], all_transients[binary[b]], all_seconds[binary[b]]
            if (times == "") exit 0

            print ""
            for (p = 1; p <= points; p++)
                printf "ratio new/base table-session core-seconds, %s: %.3f\n", point[p],
                    point_seconds["new", point[p]] / point_seconds["base", point[p]]
            printf "ratio new/base table-session core-seconds, all points: %.3f\n", total["new"] / total["base"]
            print ""
            print "| binary | user (s) | sys (s) | core-s | wall (s) |"
            print "|---|---:|---:|---:|---:|"
            for (b = 1; b <= sides; b++)
                printf "| %s | %.1f | %.1f | %.1f | %.1f |\n", binary[b], user[binary[b]], kernel[binary[b]],
                    user[binary[b]] + kernel[binary[b]], wall[binary[b]]
            print ""
            printf "ratio new/base core-seconds of the whole run (GNU time): %.3f\n",
                (user["new"] + kernel["new"]) / (user["base"] + kernel["base"])
        }
    ' ${times:+"$times"} "$figures" || fail "cannot tabulate the runs"
}

cost_report() {
    local figures=$1 times=$2
    [[ -f $times ]] || fail "no times $times"
    render_figures "$figures" "$times" "base new"
}

# Prints the tables of one run folder, which need not come from this script.
count_report() {
    local run=$1 figures
    [[ -d $run/build ]] || fail "no build folder in $run"
    figures=$(run_figures run "$run") || exit 1
    render_figures <(echo "$figures") "" run
}

# Prints the output of compare-tables for one pair of libraries and returns its status.
compare_libraries() {
    local program=$1 label=$2 reference=$3 library=$4 pending=$5 output status=0
    [[ -f $reference ]] || fail "no library $reference"
    [[ -f $library ]] || fail "no library $library"
    [[ -f $pending ]] || fail "no pending list $pending"
    # The pulse-width tables are left out: their two added slews follow the first width, so they
    # move between binaries, and check-unseen judges them against fresh searches.
    output=$("$program" compare-tables --reference "$reference" --library "$library" \
        --tolerance-ps "$TOLERANCE_PS" --pending "$pending" \
        --timing-type setup_rising --timing-type hold_rising --timing-type recovery_rising \
        --timing-type removal_rising --timing-type setup_falling --timing-type hold_falling 2>&1) || status=$?
    echo "Constraint tables of $label, new against base, tolerance $TOLERANCE_PS ps:"
    echo
    echo "$output"
    echo
    if ((status == 0)); then
        echo "$label: passed"
    else
        echo "$label: FAILED (compare-tables exited with $status)"
    fi
    return "$status"
}

# RUNS

stop_runs() {
    local group
    for group in "${RUNNING[@]}"; do
        kill -TERM -- "-$group" 2>/dev/null || true
    done
    RUNNING=()
}

# Runs both binaries at once, each with KALVT_JOBS=JOBS, and appends "BINARY USER SYSTEM WALL"
# to TIMES as each finishes. A failed run stops the other.
run_both() {
    local root=$1 jobs=$2 times=$3 binary program group status measured user system wall still
    local -A name_of=()
    for binary in base new; do
        [[ -x $root/target-$binary/release/kalvt ]] || fail "no binary $root/target-$binary/release/kalvt"
        [[ -f $root/$binary/configs/ci.toml ]] || fail "$binary: run folder $root/$binary is not prepared"
    done
    rm -f "$times" "$root"/{base,new}.{time,status}

    # Without job control a background job ignores SIGINT, and ngspice with it. Each run gets
    # its own process group instead, which the traps stop as a whole.
    trap stop_runs EXIT
    trap 'stop_runs; exit 130' INT
    trap 'stop_runs; exit 143' TERM
    set -m
    for binary in base new; do
        program=$root/target-$binary/release/kalvt
        (
            cd "$root/$binary"
            export KALVT_JOBS=$jobs
            status=0
            "$TIME" -f '%U %S %e' -o "$root/$binary.time" "$program" characterise --config configs/ci.toml || status=$?
            echo "$status" >"$root/$binary.status.part"
            mv "$root/$binary.status.part" "$root/$binary.status"
        ) >"$root/$binary.out" 2>&1 &
        RUNNING+=("$!")
        name_of[$!]=$binary
    done
    set +m

    # Each run leaves its exit status in a file, because wait -n can answer "no such job" when
    # both runs end together.
    while ((${#RUNNING[@]} > 0)); do
        sleep 1
        still=()
        for group in "${RUNNING[@]}"; do
            binary=${name_of[$group]}
            if [[ ! -f $root/$binary.status ]] && kill -0 -- "-$group" 2>/dev/null; then
                still+=("$group")
                continue
            fi
            wait "$group" 2>/dev/null || true
            [[ -f $root/$binary.status ]] || fail "$binary: the run ended without an exit status"
            status=$(<"$root/$binary.status")
            if [[ $status != 0 ]]; then
                tail -n 30 "$root/$binary.out" >&2
                fail "$binary: characterise exited with $status"
            fi
            measured=$(read_time "$binary" "$root/$binary.time") || exit 1
            read -r user system wall <<<"$measured"
            echo "$binary $user $system $wall" >>"$times"
            print_time "$binary" "$user" "$system" "$wall"
        done
        RUNNING=("${still[@]}")
    done
    trap - EXIT INT TERM
}

# MAIN

bench() {
    local repo=$1 root=$2 base=$3 cores jobs binary point scope prefix passed=1
    [[ -x $TIME ]] || fail "GNU time is not installed at $TIME"
    [[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
    cores=${BENCH_CORES:-$(nproc)}
    [[ $cores =~ ^[1-9][0-9]*$ ]] || fail "BENCH_CORES=$cores is not a count of cores"
    jobs=$((cores / 2))
    ((jobs >= 1)) || jobs=1

    build_binaries "$repo" "$base" "$root"
    prepare_run base "$root/base-src/configs" "$root"
    prepare_run new "$repo/configs" "$root"
    scope=$(compare_scopes "$root/base/configs/ci.toml" "$root/new/configs/ci.toml") || exit 1
    prefix=$(awk '$1 == "prefix" { print $2 }' <<<"$scope")
    awk '$1 == "point" { printf "point %s:", $2; for (i = 3; i <= NF; i++) printf " %s", $i; print "" }' <<<"$scope"
    echo "cores: $cores, both binaries at once with KALVT_JOBS=$jobs each"
    echo

    run_both "$root" "$jobs" "$root/times.txt"
    echo

    local figures=$root/figures.txt
    : >"$figures"
    for binary in base new; do
        run_figures "$binary" "$root/$binary" >>"$figures" || exit 1
    done
    cost_report "$figures" "$root/times.txt"
    echo

    local pending=$root/pending.txt
    : >"$pending"
    for point in $(awk '$1 == "point" { print $2 }' <<<"$scope"); do
        compare_libraries "$root/target-new/release/kalvt" "$point" \
            "$root/base/build/lib/${prefix}_$point.lib" "$root/new/build/lib/${prefix}_$point.lib" \
            "$pending" || passed=0
        echo
    done
    ((passed)) || fail "the tables of the two binaries differ by more than $TOLERANCE_PS ps"
}

main() {
    local base=794a474 repo root status=0
    if [[ ${1:-} == --count ]]; then
        (($# == 2)) || fail "usage: bench/points.sh --count RUN_FOLDER"
        count_report "$2"
        return
    fi
    (($# <= 1)) || fail "usage: bench/points.sh [BASE] | --count RUN_FOLDER"
    base=${1:-$base}
    repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    root=$repo/build/bench/points
    mkdir -p "$root"
    bench "$repo" "$root" "$base" 2>&1 | tee "$root/report.txt" || status=$?
    exit "$status"
}

if [[ ${BASH_SOURCE[0]} == "$0" ]]; then
    main "$@"
fi
