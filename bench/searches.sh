#!/usr/bin/env bash
set -euo pipefail
export LC_ALL=C

source "$(dirname "${BASH_SOURCE[0]}")/common.sh"

KINDS=(setup hold recovery removal pulse)
TIME=/usr/bin/time

fail() {
    echo "searches.sh: $*" >&2
    exit 1
}

# LOG COUNTS

# Prints "points transients" of one session log.
count_log() {
    local log=$1
    [[ -f $log ]] || fail "no ngspice.log in $(dirname "$log")"
    awk '
        function number(text) {
            return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
        }
        function bad(reason) {
            printf "%s line %d: %s\n", FILENAME, FNR, reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        /Initial Transient Solution/ { transients++ }
        $1 == "KALVT" && ($2 == "constraint" || $2 == "pulse") {
            if (NF % 2 != 0) bad("result line with an unpaired field")
            run = 0
            relaxed = 0
            for (i = 3; i < NF; i += 2) {
                if (!number($(i + 1))) bad("field " $i " is not a number")
                if ($i == "run") {
                    if ($(i + 1) !~ /^[0-9]+$/) bad("run " $(i + 1) " is not a count")
                    run++
                }
                if ($i == "relaxed") relaxed++
            }
            if (run != 1) bad("result line without exactly one run field")
            if (relaxed != 1) bad("result line without exactly one relaxed field")
            points++
        }
        $1 == "KALVT" && $2 == "end" { ended = 1 }
        END {
            if (failed) exit 1
            if (!ended) bad("no end line")
            if (points == 0) bad("no result line")
            print points, transients + 0
        }
    ' "$log" || fail "cannot count $log"
}

# RELAXED DELAY SPREAD

# Prints "zero" when every relaxed delay is zero, or else "SPREAD_PS COLUMN" of the
# related slew whose seven constrained slews spread most. Run N is row N / COLUMNS.
relaxed_spread() {
    local log=$1 rows=$2 columns=$3
    [[ -f $log ]] || fail "no ngspice.log in $(dirname "$log")"
    awk -v rows="$rows" -v columns="$columns" '
        function number(text) {
            return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
        }
        function bad(reason) {
            printf "%s: %s\n", FILENAME, reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        $1 == "KALVT" && $2 == "constraint" {
            run = ""
            relaxed = ""
            for (i = 3; i < NF; i += 2) {
                if ($i == "run") run = $(i + 1)
                if ($i == "relaxed") relaxed = $(i + 1)
            }
            if (run !~ /^[0-9]+$/) bad("line " FNR " has no run count")
            if (!number(relaxed)) bad("line " FNR " has no relaxed delay")
            if (run + 0 >= rows * columns) bad("run " run " is outside the " rows "x" columns " table")
            if ((run + 0) in value) bad("run " run " appears twice")
            value[run + 0] = relaxed + 0
        }
        END {
            if (failed) exit 1
            if (rows < 2 || columns < 1) bad("a table of " rows "x" columns " has no spread")
            zero = 1
            for (n = 0; n < rows * columns; n++) {
                if (!(n in value)) bad("run " n " is missing")
                if (value[n] != 0) zero = 0
            }
            if (zero) {
                print "zero"
                exit 0
            }
            largest = -1
            for (c = 0; c < columns; c++) {
                low = value[c]
                high = value[c]
                for (r = 1; r < rows; r++) {
                    v = value[r * columns + c]
                    if (v < low) low = v
                    if (v > high) high = v
                }
                if (high - low > largest) {
                    largest = high - low
                    column = c
                }
            }
            printf "%.3f %d\n", largest * 1e12, column
        }
    ' "$log" || fail "cannot read the relaxed delays of $log"
}

# Reads one whole-number key of the [grid] table of a run configuration.
grid_count() {
    local config=$1 key=$2 value
    [[ -f $config ]] || fail "no configuration $config"
    value=$(awk -v key="$key" '
        /^\[/ { grid = ($0 ~ /^\[grid\][ \t]*$/) }
        grid && $1 == key && $2 == "=" && $3 ~ /^[0-9]+$/ && NF == 3 { print $3; found++ }
        END { if (found != 1) exit 1 }
    ' "$config") || fail "$config has no single whole-number $key in [grid]"
    echo "$value"
}

# SESSIONS

# Appends "BINARY KIND CELL FOLDER" for every session folder under RUNS not yet listed.
assign_sessions() {
    local binary=$1 kind=$2 runs=$3 list=$4 folder cell name added=0
    touch "$list"
    [[ -d $runs ]] || fail "$binary $kind: no run folder $runs"
    for folder in "$runs"/*/*/; do
        [[ -d $folder ]] || continue
        folder=${folder%/}
        name=${folder##*/}
        cell=$(basename "$(dirname "$folder")")
        if awk -v binary="$binary" -v cell="$cell" -v name="$name" '
            $1 == binary && $3 == cell && $4 == name { found = 1 }
            END { exit !found }
        ' "$list"; then
            continue
        fi
        [[ $name == *"$kind"* ]] || fail "$binary $kind: session $cell/$name does not belong to $kind"
        echo "$binary $kind $cell $name" >>"$list"
        added=$((added + 1))
    done
    ((added > 0)) || fail "$binary $kind: no session ran"
}

# Adds points and transients to every listed session: "BINARY KIND CELL FOLDER POINTS TRANSIENTS".
count_sessions() {
    local list=$1 root=$2 binary kind cell name counts
    while read -r binary kind cell name; do
        counts=$(count_log "$root/$binary/build/runs/$cell/$name/ngspice.log") || exit 1
        echo "$binary $kind $cell $name $counts"
    done <"$list"
}

# Fails unless both binaries ran the same sessions with the same number of points. The knee of a
# pulse session settles in as many steps as its widths need, so a knee session (-kneeN) may be run
# by one binary alone. It is listed on stdout and its cost stays in that binary's pulse row.
compare_sessions() {
    local table=$1 alone
    alone=$(awk '
        function error(text) { print text > "/dev/stderr"; bad = 1 }
        { key = $3 "/" $4; kind[$1, key] = $2; points[$1, key] = $5; keys[key] = 1 }
        END {
            for (key in keys) {
                for (side = 0; side < 2; side++) {
                    binary = side ? "new" : "base"
                    other = side ? "base" : "new"
                    if ((binary, key) in points && !((other, key) in points)) {
                        parent = key
                        sub(/-knee[0-9]+$/, "", parent)
                        if (parent != key && kind[binary, key] == "pulse" && (binary, parent) in points && (other, parent) in points)
                            print "- " binary " " key ", " points[binary, key] " point(s)"
                        else
                            error(binary " ran " key " and " other " did not")
                    }
                }
                if (!(("base", key) in points) || !(("new", key) in points)) continue
                if (kind["base", key] != kind["new", key])
                    error(key " ran under " kind["base", key] " and " kind["new", key])
                if (points["base", key] != points["new", key])
                    error(key " has " points["base", key] " points in base and " points["new", key] " in new")
            }
            exit bad
        }
    ' "$table" | sort) || fail "the two binaries did not measure the same points"
    if [[ -n $alone ]]; then
        echo "Knee sessions run by one binary only, counted in its pulse row:"
        echo "$alone"
        echo
    fi
}

# REPORT

relaxed_report() {
    local list=$1 root=$2 rows=$3 columns=$4 binary kind cell name result skipped=()
    echo "Relaxed clock-to-output delay of the base run, largest spread over the $rows constrained slews of one related slew (column from 0)"
    echo
    echo "| cell | session | spread (ps) | column |"
    echo "|---|---|---:|---:|"
    while read -r binary kind cell name; do
        [[ $binary == base && $kind != pulse ]] || continue
        result=$(relaxed_spread "$root/base/build/runs/$cell/$name/ngspice.log" "$rows" "$columns") || exit 1
        if [[ $result == zero ]]; then
            skipped+=("$cell $name")
            continue
        fi
        echo "| $cell | $name | ${result% *} | ${result#* } |"
    done <"$list"
    echo
    if ((${#skipped[@]} > 0)); then
        echo "Skipped, relaxed delay zero in every run (output-keeping checks):"
        printf -- '- %s\n' "${skipped[@]}"
        echo
    fi
}

# Prints the cost table and the ratios from the counted sessions and the measured times.
cost_report() {
    local table=$1 times=$2
    awk -v times="$times" '
        function bad(reason) {
            print reason > "/dev/stderr"
            failed = 1
            exit 1
        }
        function number(text) {
            return text ~ /^[0-9]+(\.[0-9]+)?$/
        }
        function row(label, b, s, p, t, c) {
            printf "| %s | %s | %d | %d | %d | %.2f | %.1f |\n", label, b, s, p, t, t / p, c
        }
        FILENAME == times {
            if (NF != 5 || !number($3) || !number($4) || !number($5)) bad("garbled time line: " $0)
            if (($1, $2) in core) bad("two times for " $1 " " $2)
            core[$1, $2] = $3 + $4
            next
        }
        {
            if (NF != 6 || $5 !~ /^[0-9]+$/ || $6 !~ /^[0-9]+$/) bad("garbled session line: " $0)
            sessions[$1, $2]++
            points[$1, $2] += $5
            transients[$1, $2] += $6
        }
        END {
            if (failed) exit 1
            split("setup hold recovery removal pulse", kind, " ")
            split("base new", binary, " ")
            for (k = 1; k <= 5; k++)
                for (b = 1; b <= 2; b++) {
                    if (!((binary[b], kind[k]) in core)) bad("no time for " binary[b] " " kind[k])
                    if (points[binary[b], kind[k]] == 0) bad("no points for " binary[b] " " kind[k])
                }
            print "| kind | binary | sessions | points | transients | transients/point | core-s |"
            print "|---|---|---:|---:|---:|---:|---:|"
            for (k = 1; k <= 5; k++)
                for (b = 1; b <= 2; b++) {
                    key = binary[b] SUBSEP kind[k]
                    row(kind[k], binary[b], sessions[key], points[key], transients[key], core[key])
                    group = (kind[k] == "pulse") ? "pulse" : "constraint"
                    total_sessions[binary[b], group] += sessions[key]
                    total_points[binary[b], group] += points[key]
                    total_transients[binary[b], group] += transients[key]
                    total_core[binary[b], group] += core[key]
                }
            for (b = 1; b <= 2; b++) {
                key = binary[b] SUBSEP "constraint"
                row("constraint", binary[b], total_sessions[key], total_points[key], total_transients[key], total_core[key])
            }
            for (b = 1; b <= 2; b++) {
                c = binary[b] SUBSEP "constraint"
                p = binary[b] SUBSEP "pulse"
                all_core[binary[b]] = total_core[c] + total_core[p]
                row("all", binary[b], total_sessions[c] + total_sessions[p], total_points[c] + total_points[p],
                    total_transients[c] + total_transients[p], all_core[binary[b]])
            }
            if (total_core["base", "constraint"] <= 0 || all_core["base"] <= 0) bad("base used no CPU time")
            print ""
            printf "transients per constraint point: base %.2f, new %.2f\n",
                total_transients["base", "constraint"] / total_points["base", "constraint"],
                total_transients["new", "constraint"] / total_points["new", "constraint"]
            printf "ratio new/base core-seconds, constraint kinds: %.3f\n",
                total_core["new", "constraint"] / total_core["base", "constraint"]
            printf "ratio new/base core-seconds: %.3f\n", all_core["new"] / all_core["base"]
        }
    ' "$times" "$table" || fail "cannot tabulate the runs"
}

# RUNS

run_binary() {
    local binary=$1 program=$2 config=$3 root=$4 list=$5 times=$6 kind status measured user system wall
    local folder=$root/$binary
    [[ -x $program ]] || fail "no binary $program"
    rm -rf "$folder"
    mkdir -p "$folder"
    for kind in "${KINDS[@]}"; do
        status=0
        (cd "$folder" && "$TIME" -f '%U %S %e' -o "$kind.time" \
            "$program" characterise --config "$config" --session "$kind") >"$folder/$kind.out" 2>&1 || status=$?
        if ((status != 0)); then
            tail -n 30 "$folder/$kind.out" >&2
            fail "$binary $kind: characterise exited with $status"
        fi
        measured=$(read_time "$binary $kind" "$folder/$kind.time") || exit 1
        read -r user system wall <<<"$measured"
        echo "$binary $kind $user $system $wall" >>"$times"
        assign_sessions "$binary" "$kind" "$folder/build/runs" "$list"
        print_time "$binary $kind" "$user" "$system" "$wall" || fail "$binary $kind: cannot print the times"
    done
}

main() {
    local base=${1:-cfd04d2}
    (($# <= 1)) || fail "usage: bench/searches.sh [BASE]"
    local repo root config rows columns
    repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    root=$repo/build/bench
    config=$repo/configs/ci.toml
    [[ -x $TIME ]] || fail "GNU time is not installed at $TIME"
    rows=$(grid_count "$config" constrained_points) || exit 1
    columns=$(grid_count "$config" related_points) || exit 1
    mkdir -p "$root"

    build_binaries "$repo" "$base" "$root"
    echo "cores: $(nproc), KALVT_JOBS: ${KALVT_JOBS:-unset}"
    echo

    local list=$root/sessions.list times=$root/times.tsv table=$root/sessions.tsv
    rm -f "$list" "$times" "$table"
    run_binary base "$root/target-base/release/kalvt" "$config" "$root" "$list" "$times"
    run_binary new "$root/target-new/release/kalvt" "$config" "$root" "$list" "$times"
    echo

    count_sessions "$list" "$root" >"$table"
    compare_sessions "$table"
    relaxed_report "$list" "$root" "$rows" "$columns"
    cost_report "$table" "$times"
}

if [[ ${BASH_SOURCE[0]} == "$0" ]]; then
    main "$@"
fi
