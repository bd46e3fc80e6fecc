# Every function here stops through the fail function of the script that sources this file.

BENCH_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

# BUILDS

build_binaries() {
    local repo=$1 base=$2 root=$3 commit
    case "${RUSTFLAGS:-} ${CARGO_ENCODED_RUSTFLAGS:-}" in
        *target-cpu=native*) fail "RUSTFLAGS asks for target-cpu=native" ;;
    esac
    commit=$(git -C "$repo" rev-parse --verify "$base^{commit}") || fail "$base is not a commit"

    # The worktree is registered in the repository, so a stale one is removed through git.
    if git -C "$repo" worktree list --porcelain | grep -qx "worktree $root/base-src"; then
        git -C "$repo" worktree remove --force "$root/base-src"
    fi
    rm -rf "$root/base-src"
    git -C "$repo" worktree prune
    git -C "$repo" worktree add --quiet --detach "$root/base-src" "$commit" || fail "cannot check out $base"

    echo "base: $base ($commit)"
    (cd "$root/base-src" && CARGO_TARGET_DIR="$root/target-base" cargo build --release) \
        >"$root/base-build.log" 2>&1 || { tail -n 30 "$root/base-build.log" >&2; fail "base build failed"; }

    # The working tree may change while the benchmark runs, so its state at build time is kept.
    local head changes digest state=$root/new-state.txt
    head=$(git -C "$repo" rev-parse HEAD)
    {
        git -C "$repo" status --porcelain --untracked-files=all -- . ':(exclude)bench'
        git -C "$repo" diff HEAD --binary -- . ':(exclude)bench'
        git -C "$repo" ls-files --others --exclude-standard -z -- . ':(exclude)bench' |
            (cd "$repo" && xargs -0 --no-run-if-empty sha256sum)
    } >"$state" || fail "cannot record the state of the working tree"
    changes=$(git -C "$repo" status --porcelain --untracked-files=all -- . ':(exclude)bench' | wc -l)
    digest=$(sha256sum <"$state" | cut -c 1-12)
    if ((changes == 0)); then
        echo "new: working tree at $head, no changes outside bench/"
    else
        echo "new: working tree at $head with $changes changed or untracked files outside bench/ (state $digest in $state)"
    fi
    (cd "$repo" && CARGO_TARGET_DIR="$root/target-new" cargo build --release) \
        >"$root/new-build.log" 2>&1 || { tail -n 30 "$root/new-build.log" >&2; fail "new build failed"; }
}

# SCOPE

# Prints the library prefix and each point with its cells, in the order of a session.
read_scope() {
    local config=$1
    python3 "$BENCH_DIR/run_folder.py" scope --config "$config" || fail "cannot read the points and cells of $config"
}

# Prints the scope of the two configurations, which must be the same.
compare_scopes() {
    local base=$1 new=$2 base_scope new_scope
    base_scope=$(read_scope "$base") || exit 1
    new_scope=$(read_scope "$new") || exit 1
    if [[ $base_scope != "$new_scope" ]]; then
        diff <(echo "$base_scope") <(echo "$new_scope") >&2 || true
        fail "the points and cells of $base and $new differ"
    fi
    echo "$base_scope"
}

# RUN FOLDERS

# Empty run folder with its own copy of configs/, because kalvt reads the variation input
# relative to its working folder.
prepare_run() {
    local binary=$1 configs=$2 root=$3
    [[ -f $configs/ci.toml ]] || fail "$binary: no ci.toml in $configs"
    rm -rf "${root:?}/$binary"
    mkdir -p "$root/$binary"
    cp -R "$configs" "$root/$binary/configs"
}

# GNU TIME

# Prints "USER SYSTEM WALL" from the last line of a file that GNU time wrote with -f '%U %S %e'.
read_time() {
    local label=$1 file=$2 user system wall
    read -r user system wall < <(tail -n 1 "$file") || true
    [[ ${user:-} =~ ^[0-9]+(\.[0-9]+)?$ && ${system:-} =~ ^[0-9]+(\.[0-9]+)?$ && ${wall:-} =~ ^[0-9]+(\.[0-9]+)?$ ]] ||
        fail "$label: cannot read the times in $file"
    echo "$user $system $wall"
}

print_time() {
    local label=$1 user=$2 system=$3 wall=$4
    awk -v user="$user" -v sys="$system" -v wall="$wall" -v label="$label" \
        'BEGIN { printf "%s: %.1f core-s (user %.1f, sys %.1f), %.1f s wall\n", label, user + sys, user, sys, wall }'
}
