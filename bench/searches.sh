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

# Prints "ENTRIES TRANSIENTS" of one log of a session of POINTS points; entries are result lines.
count_log() {
    local log=$1 points=$2
    [[ -f $log ]] || fail "no ngspice.log in $(dirname "$log")"
    [[ $points =~ ^[1-9][0-9]*$ ]] || fail "$log: the session runs $points points"
    awk -v points="$points" '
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
            point = 0
            for (i = 3; i < NF; i += 2) {
                if (!number($(i + 1))) bad("field " $i " is not a number")
                if ($i == "run") {
                    if ($(i + 1) !~ /^[0-9]+$/) bad("run " $(i + 1) " is not a count")
                    run++
                }
                if ($i == "point") {
                    if ($(i + 1) !~ /^[0-9]+$/) bad("point " $(i + 1) " is not a count")
                    if ($(i + 1) + 0 >= points) bad("point " $(i + 1) ", but the session runs " points)
                    point++
                }
                if ($i == "relaxed") relaxed++
            }
            if (run != 1) bad("result line without exactly one run field")
            if (point != 1) bad("result line without exactly one point field")
            if (relaxed != 1) bad("result line without exactly one relaxed field")
            entries++
        }
        $1 == "KALVT" && $2 == "end" { ended = 1 }
        END {
            if (failed) exit 1
            if (!ended) bad("no end line")
            if (entries == 0) bad("no result line")
            print entries, transients + 0
        }
    ' "$log" || fail "cannot count $log"
}

# RELAXED DELAY SPREAD

# Prints one line for each of the POINTS points of a session: "POINT zero" when every relaxed delay
# of the point is zero, or else "POINT SPREAD_PS COLUMN" of the related slew whose constrained
# slews spread most. Run N is row N / COLUMNS.
relaxed_spread() {
    local log=$1 rows=$2 columns=$3 points=$4
    [[ -f $log ]] || fail "no ngspice.log in $(dirname "$log")"
    [[ $points =~ ^[1-9][0-9]*$ ]] || fail "$log: the session runs $points points"
    awk -v rows="$rows" -v columns="$columns" -v points="$points" '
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
            point = ""
            relaxed = ""
            for (i = 3; i < NF; i += 2) {
                if ($i == "run") run = $(i + 1)
                if ($i == "point") point = $(i + 1)
                if ($i == "relaxed") relaxed = $(i + 1)
            }
            if (run !~ /^[0-9]+$/) bad("line " FNR " has no run count")
            if (point !~ /^[0-9]+$/) bad("line " FNR " has no point")
            if (!number(relaxed)) bad("line " FNR " has no relaxed delay")
            if (run + 0 >= rows * columns) bad("run " run " is outside the " rows "x" columns " table")
            if (point + 0 >= points) bad("point " point ", but the session runs " points)
            if ((point + 0, run + 0) in value) bad("run " run " of point " point " appears twice")
            value[point + 0, run + 0] = relaxed + 0
        }
        END {
            if (failed) exit 1
            if (rows < 2 || columns < 1) bad("a table of " rows "x" columns " has no spread")
            for (p = 0; p < points; p++) {
                zero = 1
                for (n = 0; n < rows * columns; n++) {
                    if (!((p, n) in value)) bad("run " n " of point " p " is missing")
                    if (value[p, n] != 0) zero = 0
                }
                if (zero) {
                    print p, "zero"
                    continue
                }
                largest = -1
                for (c = 0; c < columns; c++) {
                    low = value[p, c]
                    high = value[p, c]
                    for (r = 1; r < rows; r++) {
                        v = value[p, r * columns + c]
                        if (v < low) low = v
                        if (v > high) high = v
                    }
                    if (high - low > largest) {
                        largest = high - low
                        column = c
                    }
                }
                printf "%d %.3f %d\n", p, largest * 1e12, column
            }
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

# Entries of a list of numbers under [grid], none where the key is absent (an earlier commit's
# configuration).
added_count() {
    local config=$1 key=$2
    [[ -f $config ]] || fail "no configuration $config"
    awk -v key="$key" '
        /^\[/ { grid = ($0 ~ /^\[grid\][ \t]*$/) }
        grid && $1 == key && $2 == "=" {
            line = $0
            sub(/^[^=]*=[ \t]*/, "", line)
            if (line !~ /^\[[-0-9., \t]*\][ \t]*$/) exit 1
            gsub(/[][ \t]/, "", line)
            count = (line == "") ? 0 : split(line, parts, ",")
            found++
        }
        END { if (found > 1) exit 1; print count + 0 }
    ' "$config" || fail "$config has no single list of numbers $key in [grid]"
}

# SESSIONS

# Appends "BINARY KIND CELL FOLDER POINTS SECONDS" for every session folder of the seconds table of
# one run of KIND, the follow-up folders of a session with no seconds of their own.
assign_sessions() {
    local binary=$1 kind=$2 run=$3 table=$4 list=$5 folders cell name points seconds added=0
    touch "$list"
    folders=$(python3 "$BENCH_DIR/run_folder.py" sessions --config "$run/configs/ci.toml" --run "$run" --table "$table") ||
        fail "$binary $kind: cannot read the sessions of $table"
    while read -r cell name points seconds; do
        [[ -n $cell ]] || continue
        [[ $name == *"$kind"* ]] || fail "$binary $kind: session $cell/$name does not belong to $kind"
        if awk -v binary="$binary" -v cell="$cell" -v name="$name" '
            $1 == binary && $3 == cell && $4 == name { found = 1 }
            END { exit !found }
        ' "$list"; then
            fail "$binary $kind: session $cell/$name ran twice"
        fi
        echo "$binary $kind $cell $name $points $seconds" >>"$list"
        added=$((added + 1))
    done <<<"$folders"
    ((added > 0)) || fail "$binary $kind: no session ran"
}

# Adds entries and transients to every listed session:
# "BINARY KIND CELL FOLDER POINTS SECONDS ENTRIES TRANSIENTS".
count_sessions() {
    local list=$1 root=$2 binary kind cell name points seconds counts
    while read -r binary kind cell name points seconds; do
        counts=$(count_log "$root/$binary/build/runs/$cell/$name/ngspice.log" "$points") || exit 1
        echo "$binary $kind $cell $name $points $seconds $counts"
    done <"$list"
}

# Fails unless both binaries ran the same sessions with the same points and entries. The knee of a
# pulse session settles in as many steps as its widths need, so a knee session (-kneeN) may be run
# by one binary alone. It is listed on stdout and its cost stays in that binary's pulse row.
compare_sessions() {
    local table=$1 alone
    alone=$(awk '
        function error(text) { print text > "/dev/stderr"; bad = 1 }
        { key = $3 "/" $4; kind[$1, key] = $2; points[$1, key] = $5; entries[$1, key] = $7; keys[key] = 1 }
        END {
            for (key in keys) {
                for (side = 0; side < 2; side++) {
                    binary = side ? "new" : "base"
                    other = side ? "base" : "new"
                    if ((binary, key) in entries && !((other, key) in entries)) {
                        parent = key
                        sub(/-knee[0-9]+$/, "", parent)
                        if (parent != key && kind[binary, key] == "pulse" && (binary, parent) in entries && (other, parent) in entries)
                            print "- " binary " " key ", " entries[binary, key] " entries"
                        else
                            error(binary " ran " key " and " other " did not")
                    }
                }
                if (!(("base", key) in entries) || !(("new", key) in entries)) continue
                if (kind["base", key] != kind["new", key])
                    error(key " ran under " kind["base", key] " and " kind["new", key])
                if (points["base", key] != points["new", key])
                    error(key " runs " points["base", key] " points in base and " points["new", key] " in new")
                if (entries["base", key] != entries["new", key])
                    error(key " has " entries["base", key] " entries in base and " entries["new", key] " in new")
            }
            exit bad
        }
    ' "$table" | sort) || fail "the two binaries did not measure the same entries"
    if [[ -n $alone ]]; then
        echo "Knee sessions run by one binary only, counted in its pulse row:"
        echo "$alone"
        echo
    fi
}

# REPORT

# Point names of one cell, in the order of its sessions, from the text of read_scope.
point_names() {
    local scope=$1 cell=$2
    awk -v cell="$cell" '$1 == "point" { for (i = 3; i <= NF; i++) if ($i == cell) print $2 }' <<<"$scope"
}

relaxed_report() {
    local list=$1 root=$2 rows=$3 columns=$4 scope=$5 binary kind cell name points seconds result index rest
    local names skipped=()
    echo "Relaxed clock-to-output delay of the base run, largest spread over the $rows constrained slews of one related slew (column from 0)"
    echo
    echo "| cell | session | point | spread (ps) | column |"
    echo "|---|---|---|---:|---:|"
    while read -r binary kind cell name points seconds; do
        [[ $binary == base && $kind != pulse ]] || continue
        mapfile -t names < <(point_names "$scope" "$cell")
        ((${#names[@]} == points)) || fail "$cell $name runs $points points, the configuration gives ${#names[@]}"
        result=$(relaxed_spread "$root/base/build/runs/$cell/$name/ngspice.log" "$rows" "$columns" "$points") || exit 1
        while read -r index rest; do
            if [[ $rest == zero ]]; then
                skipped+=("$cell $name at ${names[index]}")
                continue
            fi
            echo "| $cell | $name | ${names[index]} | ${rest% *} | ${rest#* } |"
        done <<<"$result"
    done <"$list"
    echo
    if ((${#skipped[@]} > 0)); then
        echo "Skipped, relaxed delay zero in every run (output-keeping checks):"
        printf -- '- %s\n' "${skipped[@]}"
        echo
    fi
}

# Prints the cost table and the ratios from the counted sessions and the GNU times of the runs.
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
        function row(label, b, s, e, t, c, r) {
            printf "| %s | %s | %d | %d | %d | %.2f | %.1f | %.1f |\n", label, b, s, e, t, t / e, c, r
        }
        FILENAME == times {
            if (NF != 5 || !number($3) || !number($4) || !number($5)) bad("garbled time line: " $0)
            if (($1, $2) in run) bad("two times for " $1 " " $2)
            run[$1, $2] = $3 + $4
            next
        }
        {
            if (NF != 8 || $5 !~ /^[1-9][0-9]*$/ || !number($6) || $7 !~ /^[0-9]+$/ || $8 !~ /^[0-9]+$/) bad("garbled session line: " $0)
            sessions[$1, $2]++
            entries[$1, $2] += $7
            transients[$1, $2] += $8
            seconds[$1, $2] += $6
        }
        END {
            if (failed) exit 1
            split("setup hold recovery removal pulse", kind, " ")
            split("base new", binary, " ")
            for (k = 1; k <= 5; k++)
                for (b = 1; b <= 2; b++) {
                    if (!((binary[b], kind[k]) in run)) bad("no time for " binary[b] " " kind[k])
                    if (entries[binary[b], kind[k]] == 0) bad("no entries for " binary[b] " " kind[k])
                }
            print "| kind | binary | sessions | entries | transients | transients/entry | table core-s | run core-s |"
            print "|---|---|---:|---:|---:|---:|---:|---:|"
            for (k = 1; k <= 5; k++)
                for (b = 1; b <= 2; b++) {
                    key = binary[b] SUBSEP kind[k]
                    row(kind[k], binary[b], sessions[key], entries[key], transients[key], seconds[key], run[key])
                    group = (kind[k] == "pulse") ? "pulse" : "constraint"
                    total_sessions[binary[b], group] += sessions[key]
                    total_entries[binary[b], group] += entries[key]
                    total_transients[binary[b], group] += transients[key]
                    total_seconds[binary[b], group] += seconds[key]
                    total_run[binary[b], group] += run[key]
                }
            for (b = 1; b <= 2; b++) {
                key = binary[b] SUBSEP "constraint"
                row("constraint", binary[b], total_sessions[key], total_entries[key], total_transients[key], total_seconds[key], total_run[key])
            }
            for (b = 1; b <= 2; b++) {
                c = binary[b] SUBSEP "constraint"
                p = binary[b] SUBSEP "pulse"
                all_seconds[binary[b]] = total_seconds[c] + total_seconds[p]
                all_run[binary[b]] = total_run[c] + total_run[p]
                row("all", binary[b], total_sessions[c] + total_sessions[p], total_entries[c] + total_entries[p],
                    total_transients[c] + total_transients[p], all_seconds[binary[b]], all_run[binary[b]])
            }
            if (total_seconds["base", "constraint"] <= 0 || all_seconds["base"] <= 0) bad("the base table sessions took no time")
            if (all_run["base"] <= 0) bad("base used no CPU time")
            print ""
            printf "transients per constraint entry: base %.2f, new %.2f\n",
                total_transients["base", "constraint"] / total_entries["base", "constraint"],
                total_transients["new", "constraint"] / total_entries["new", "constraint"]
            printf "ratio new/base table core-seconds, constraint kinds: %.3f\n",
                total_seconds["new", "constraint"] / total_seconds["base", "constraint"]
            printf "ratio new/base table core-seconds: %.3f\n", all_seconds["new"] / all_seconds["base"]
            printf "ratio new/base core-seconds of the runs (GNU time): %.3f\n", all_run["new"] / all_run["base"]
        }
    ' "$times" "$table" || fail "cannot tabulate the runs"
}

# RUNS

# Runs every kind in the prepared run folder of one binary. Each run writes its own seconds table
# over the last one, so the table is kept beside the run's GNU time.
run_binary() {
    local binary=$1 program=$2 root=$3 list=$4 times=$5 kind status measured user system wall
    local folder=$root/$binary
    [[ -x $program ]] || fail "no binary $program"
    [[ -f $folder/configs/ci.toml ]] || fail "$binary: run folder $folder is not prepared"
    for kind in "${KINDS[@]}"; do
        status=0
        rm -f "$folder/build/runs/seconds.tsv"
        (cd "$folder" && "$TIME" -f '%U %S %e' -o "$kind.time" \
            "$program" characterise --config configs/ci.toml --session "$kind") >"$folder/$kind.out" 2>&1 || status=$?
        if ((status != 0)); then
            tail -n 30 "$folder/$kind.out" >&2
            fail "$binary $kind: characterise exited with $status"
        fi
        measured=$(read_time "$binary $kind" "$folder/$kind.time") || exit 1
        read -r user system wall <<<"$measured"
        echo "$binary $kind $user $system $wall" >>"$times"
        [[ -f $folder/build/runs/seconds.tsv ]] || fail "$binary $kind: the run wrote no seconds table"
        cp "$folder/build/runs/seconds.tsv" "$folder/$kind-seconds.tsv"
        assign_sessions "$binary" "$kind" "$folder" "$folder/$kind-seconds.tsv" "$list"
        print_time "$binary $kind" "$user" "$system" "$wall" || fail "$binary $kind: cannot print the times"
    done
}

main() {
    local base=${1:-794a474}
    (($# <= 1)) || fail "usage: bench/searches.sh [BASE]"
    local repo root scope rows columns added
    repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    root=$repo/build/bench
    [[ -x $TIME ]] || fail "GNU time is not installed at $TIME"
    mkdir -p "$root"

    build_binaries "$repo" "$base" "$root"
    prepare_run base "$root/base-src/configs" "$root"
    prepare_run new "$repo/configs" "$root"
    scope=$(compare_scopes "$root/base/configs/ci.toml" "$root/new/configs/ci.toml") || exit 1
    rows=$(grid_count "$root/base/configs/ci.toml" constrained_points) || exit 1
    columns=$(grid_count "$root/base/configs/ci.toml" related_points) || exit 1
    added=$(added_count "$root/base/configs/ci.toml" added_constrained) || exit 1
    rows=$((rows + added))
    added=$(added_count "$root/base/configs/ci.toml" added_related) || exit 1
    columns=$((columns + added))
    awk '$1 == "point" { printf "point %s:", $2; for (i = 3; i <= NF; i++) printf " %s", $i; print "" }' <<<"$scope"
    echo "cores: $(nproc), KALVT_JOBS: ${KALVT_JOBS:-unset}"
    echo

    local list=$root/sessions.list times=$root/times.tsv table=$root/sessions.tsv
    rm -f "$list" "$times" "$table"
    run_binary base "$root/target-base/release/kalvt" "$root" "$list" "$times"
    run_binary new "$root/target-new/release/kalvt" "$root" "$list" "$times"
    echo

    count_sessions "$list" "$root" >"$table"
    compare_sessions "$table"
    relaxed_report "$list" "$root" "$rows" "$columns" "$scope"
    cost_report "$table" "$times"
}

if [[ ${BASH_SOURCE[0]} == "$0" ]]; then
    main "$@"
fi
