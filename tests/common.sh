# Helpers of the test scripts
#
# Sourced after root and work are set.

passed=0
failed=0

# Count and print one result from a status
result() {
    if [ "$1" -eq 0 ]; then
        passed=$((passed + 1))
        echo "pass: $2"
    else
        failed=$((failed + 1))
        echo "FAIL: $2"
    fi
}

# Copy the tracked files, apply a fault PATCH and build the copy's cells into OUT
plant() {
    local patch=$1 out=$2
    local copy="$work/copy_$(basename "$patch" .patch)"
    echo "fault: copying the project and planting $(basename "$patch")"
    git -C "$root" ls-files -z | rsync -a --from0 --files-from=- "$root/" "$copy/" || { echo "cannot copy the project"; return 1; }
    (cd "$copy" && patch -p1 --batch --forward -i "$root/$patch" >/dev/null) || { echo "$patch does not apply"; return 1; }
    (cd "$copy" && CARGO_TARGET_DIR="$root/target/fault" cargo build --release --locked --quiet) || { echo "the faulted crate does not build"; return 1; }
    "$root/target/fault/release/osa" cells --out "$out" >/dev/null || { echo "the faulted cells do not build"; return 1; }
}
