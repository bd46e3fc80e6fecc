#!/usr/bin/env bash
set -euo pipefail
export LC_ALL=C

source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

POINTS=(nominal_1p20V_25C yield_1p20V_25C)
CELLS=(sg13g2_dfrbp_1 sg13g2_dlhq_1)
LIBRARY_PREFIX=kalvt_sg13g2_seq
TOLERANCE_PS=2
TIME=/usr/bin/time
RUNNING=() # process groups of the runs still going

fail() {
    echo "points.sh: $*" >&2
    exit 1
}

# SESSION LOGS

session_kind() {
    case $1 in
        setup_* | hold_* | recovery_* | removal_*) echo constraint ;;
        pulse-*) echo pulse ;;
        delay-clear-*) echo clear ;;
        *) echo other ;;
    esac
}

# Prints "TRANSIENTS ENTRIES" of one session log; entries are the constraint result lines.
count_log() {
    local log=$1 kind=$2
    [[ -f $log ]] || fail "no ngspice.log in $(dirname "$log")"
    awk -v kind="$kind" '
        function bad(reason) {
            printf "%s: %s\n", FILENAME, reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        /Initial Transient Solution/ { transients++ }
        /^KALVT constraint( |$)/ { entries++ }
        $1 == "KALVT" && $2 == "end" { ended = 1 }
        END {
            if (failed) exit 1
            if (!ended) bad("no KALVT end line")
            if (kind == "constraint" && entries == 0) bad("constraint session without a result line")
            print transients + 0, entries + 0
        }
    ' "$log" || fail "cannot count $log"
}

# SECONDS TABLE

# Checks the seconds table of one point and prints "CELL SESSION SECONDS" for each line.
read_seconds() {
    local table=$1
    shift
    [[ -f $table ]] || fail "no seconds table $table"
    awk -F '\t' -v cells="$*" '
        function bad(reason) {
            printf "%s line %d: %s\n", FILENAME, FNR, reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        function missing(reason) {
            printf "%s: %s\n", FILENAME, reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        BEGIN {
            count = split(cells, cell, " ")
            for (c = 1; c <= count; c++) wanted[cell[c]] = 1
        }
        FNR == 1 {
            if ($0 != "cell\tsession\tseconds") bad("header is not cell, session, seconds")
            next
        }
        {
            if (NF != 3) bad(NF " fields instead of 3")
            if ($1 !~ /^[^ ]+$/ || $2 !~ /^[^ ]+$/) bad("empty or blank cell or session")
            if ($3 !~ /^[0-9]+(\.[0-9]+)?$/) bad("seconds " $3 " is not a number")
            if (!($1 in wanted)) bad("cell " $1 " is not benchmarked")
            if (($1, $2) in seen) bad("session " $1 " " $2 " appears twice")
            seen[$1, $2] = 1
            present[$1] = 1
            print $1, $2, $3
        }
        END {
            if (failed) exit 1
            if (NR == 0) missing("empty file")
            for (c = 1; c <= count; c++)
                if (!(cell[c] in present)) missing("no session of " cell[c])
        }
    ' "$table" || fail "cannot read $table"
}

# CELL COUNTS

# Prints "SESSIONS CONSTRAINT_ENTRIES CONSTRAINT_TRANSIENTS CLEAR_SESSIONS CLEAR_TRANSIENTS SECONDS"
# of one cell at one point. LIST is the text that read_seconds printed. The knee and below
# folders of a pulse search are missing from the seconds table, so every pulse and clear folder
# is also found by name. Sensitivity and corner folders of the yield stage are left out.
count_cell() {
    local run=$1 point=$2 cell=$3 list=$4 folders=$1/build/runs/$3 folder name names kind counts
    local transients results seconds sessions=0 entries=0 constraint=0 clear_sessions=0 clear=0
    seconds=$(awk -v cell="$cell" '
        $1 == cell { sum += $3; found = 1 }
        END { if (!found) exit 1; printf "%.1f\n", sum }
    ' <<<"$list") || fail "$point: $cell has no session in the seconds table"

    names=$(
        awk -v cell="$cell" '$1 == cell { print $2 }' <<<"$list"
        for folder in "$folders/$point"-pulse-* "$folders/$point"-delay-clear-*; do
            [[ -d $folder ]] || continue
            name=${folder##*/}
            echo "${name#"$point"-}"
        done
    )
    names=$(sort -u <<<"$names")

    while read -r name; do
        kind=$(session_kind "$name")
        counts=$(count_log "$folders/$point-$name/ngspice.log" "$kind") || exit 1
        read -r transients results <<<"$counts"
        sessions=$((sessions + 1))
        case $kind in
            constraint)
                entries=$((entries + results))
                constraint=$((constraint + transients))
                ;;
            clear)
                clear_sessions=$((clear_sessions + 1))
                clear=$((clear + transients))
                ;;
        esac
    done <<<"$names"
    echo "$sessions $entries $constraint $clear_sessions $clear $seconds"
}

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

# Prints "BINARY POINT CELL SESSIONS CONSTRAINT_ENTRIES CONSTRAINT_TRANSIENTS CLEAR_ENTRIES
# CLEAR_TRANSIENTS SECONDS" for every cell of one point of one run folder.
point_figures() {
    local binary=$1 run=$2 point=$3 cell library list counts entries
    local sessions constraint_entries constraint_transients clear_sessions clear_transients seconds
    shift 3
    library=$run/build/lib/${LIBRARY_PREFIX}_$point.lib
    [[ -f $library ]] || fail "$binary: no library $library"
    list=$(read_seconds "$run/build/runs/$point-seconds.tsv" "$@") || exit 1
    for cell in "$@"; do
        counts=$(count_cell "$run" "$point" "$cell" "$list") || exit 1
        entries=$(clear_entries "$library" "$cell") || exit 1
        read -r sessions constraint_entries constraint_transients clear_sessions clear_transients seconds <<<"$counts"
        ((constraint_entries > 0)) || fail "$binary $point $cell: no constraint session ran"
        if ((entries == 0 && clear_sessions > 0)); then
            fail "$binary $point $cell: clear sessions ran and the library has no clear arc on Q"
        fi
        if ((entries > 0 && clear_sessions == 0)); then
            fail "$binary $point $cell: the library has a clear arc on Q and no clear session ran"
        fi
        echo "$binary $point $cell $sessions $constraint_entries $constraint_transients $entries $clear_transients $seconds"
    done
}

# REPORT

# Prints the cost table and the ratios from the figures of point_figures and the GNU times
# ("BINARY USER SYSTEM WALL"). Nothing is printed unless every figure is there.
cost_report() {
    local figures=$1 times=$2
    awk -v times="$times" '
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
        FILENAME == times {
            if (NF != 4 || !number($2) || !number($3) || !number($4)) bad("garbled time line: " $0)
            if ($1 != "base" && $1 != "new") bad("time of an unknown binary: " $0)
            if ($1 in user) bad("two times for " $1)
            user[$1] = $2
            kernel[$1] = $3
            wall[$1] = $4
            next
        }
        {
            if (NF != 9 || ($1 != "base" && $1 != "new")) bad("garbled figures line: " $0)
            for (i = 4; i <= 8; i++)
                if (!count($i)) bad("garbled figures line: " $0)
            if (!number($9)) bad("garbled figures line: " $0)
            key = $1 SUBSEP $2 SUBSEP $3
            if (key in seconds) bad("two figures lines for " $1 " " $2 " " $3)
            if (!($2 in point_seen)) {
                point[++points] = $2
                point_seen[$2] = 1
            }
            if (!(($2, $3) in cell_seen)) {
                cell[$2, ++cells[$2]] = $3
                cell_seen[$2, $3] = 1
            }
            sessions[key] = $4
            entries[key] = $5
            transients[key] = $6
            clear_entries[key] = $7
            clear_transients[key] = $8
            seconds[key] = $9
        }
        END {
            if (failed) exit 1
            split("base new", binary, " ")
            for (b = 1; b <= 2; b++)
                if (!(binary[b] in user)) bad("no time for " binary[b])
            if (user["base"] + kernel["base"] <= 0) bad("base used no CPU time")
            if (points == 0) bad("no figures")
            for (p = 1; p <= points; p++)
                for (c = 1; c <= cells[point[p]]; c++)
                    for (b = 1; b <= 2; b++) {
                        key = binary[b] SUBSEP point[p] SUBSEP cell[point[p], c]
                        label = binary[b] " " point[p] " " cell[point[p], c]
                        if (!(key in seconds)) bad("no figures for " label)
                        if (entries[key] == 0) bad("no constraint entries for " label)
                        if (clear_entries[key] == 0 && clear_transients[key] > 0) bad("clear transients without clear entries for " label)
                        point_seconds[binary[b], point[p]] += seconds[key]
                        total[binary[b]] += seconds[key]
                    }
            for (p = 1; p <= points; p++)
                if (point_seconds["base", point[p]] <= 0) bad("the base table sessions of " point[p] " took no time")

            print "| point | cell | binary | sessions | constraint entries | transients/constraint entry | clear transients/clear entry | table core-s |"
            print "|---|---|---|---:|---:|---:|---:|---:|"
            for (p = 1; p <= points; p++)
                for (c = 1; c <= cells[point[p]]; c++)
                    for (b = 1; b <= 2; b++) {
                        key = binary[b] SUBSEP point[p] SUBSEP cell[point[p], c]
                        printf "| %s | %s | %s | %d | %d | %s | %s | %.1f |\n", point[p], cell[point[p], c], binary[b],
                            sessions[key], entries[key], per(transients[key], entries[key]),
                            per(clear_transients[key], clear_entries[key]), seconds[key]
                    }
            print ""
            for (p = 1; p <= points; p++)
                printf "ratio new/base table-session core-seconds, %s: %.3f\n", point[p],
                    point_seconds["new", point[p]] / point_seconds["base", point[p]]
            printf "ratio new/base table-session core-seconds, all points: %.3f\n", total["new"] / total["base"]
            print ""
            print "| binary | user (s) | sys (s) | core-s | wall (s) |"
            print "|---|---:|---:|---:|---:|"
            for (b = 1; b <= 2; b++)
                printf "| %s | %.1f | %.1f | %.1f | %.1f |\n", binary[b], user[binary[b]], kernel[binary[b]],
                    user[binary[b]] + kernel[binary[b]], wall[binary[b]]
            print ""
            printf "ratio new/base core-seconds of the whole run (GNU time): %.3f\n",
                (user["new"] + kernel["new"]) / (user["base"] + kernel["base"])
        }
    ' "$times" "$figures" || fail "cannot tabulate the runs"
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

# Empty run folder with its own copy of configs/, because kalvt reads the variation input
# relative to its working folder.
prepare_run() {
    local binary=$1 configs=$2 root=$3
    [[ -f $configs/ci.toml ]] || fail "$binary: no ci.toml in $configs"
    rm -rf "${root:?}/$binary"
    mkdir -p "$root/$binary"
    cp -R "$configs" "$root/$binary/configs"
}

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
    local repo=$1 root=$2 base=$3 cores jobs binary point passed=1
    [[ -x $TIME ]] || fail "GNU time is not installed at $TIME"
    [[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
    cores=${BENCH_CORES:-$(nproc)}
    [[ $cores =~ ^[1-9][0-9]*$ ]] || fail "BENCH_CORES=$cores is not a count of cores"
    jobs=$((cores / 2))
    ((jobs >= 1)) || jobs=1

    build_binaries "$repo" "$base" "$root"
    prepare_run base "$root/base-src/configs" "$root"
    prepare_run new "$repo/configs" "$root"
    echo "cores: $cores, both binaries at once with KALVT_JOBS=$jobs each"
    echo

    run_both "$root" "$jobs" "$root/times.txt"
    echo

    local figures=$root/figures.txt
    : >"$figures"
    for binary in base new; do
        for point in "${POINTS[@]}"; do
            point_figures "$binary" "$root/$binary" "$point" "${CELLS[@]}" >>"$figures" || exit 1
        done
    done
    cost_report "$figures" "$root/times.txt"
    echo

    local pending=$root/pending.txt
    : >"$pending"
    for point in yield_1p20V_25C nominal_1p20V_25C; do
        compare_libraries "$root/target-new/release/kalvt" "$point" \
            "$root/base/build/lib/${LIBRARY_PREFIX}_$point.lib" "$root/new/build/lib/${LIBRARY_PREFIX}_$point.lib" \
            "$pending" || passed=0
        echo
    done
    ((passed)) || fail "the tables of the two binaries differ by more than $TOLERANCE_PS ps"
}

main() {
    local base=${1:-e27ff45} repo root status=0
    (($# <= 1)) || fail "usage: bench/points.sh [BASE]"
    repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    root=$repo/build/bench/points
    mkdir -p "$root"
    bench "$repo" "$root" "$base" 2>&1 | tee "$root/report.txt" || status=$?
    exit "$status"
}

if [[ ${BASH_SOURCE[0]} == "$0" ]]; then
    main "$@"
fi
