# Every function here stops through the fail function of the script that sources this file.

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
