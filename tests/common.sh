# Helpers of the test scripts
#
# Sourced after root and work are set.

passed=0
failed=0
missed=0

# Print the counts, with the listed misses when there are any, and stop with
# the status of the failures
finish() {
    local misses=""
    [ "$missed" -eq 1 ] && misses=", 1 listed miss"
    [ "$missed" -gt 1 ] && misses=", $missed listed misses"
    echo "$passed passed, $failed failed$misses"
    [ "$failed" -eq 0 ]
    exit $?
}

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

# Copy the tracked files to COPY and apply a fault PATCH there
copy_patched() {
    local patch=$1 copy=$2
    echo "fault: copying the project and planting $(basename "$patch")"
    git -C "$root" ls-files -z | rsync -a --from0 --files-from=- "$root/" "$copy/" || { echo "cannot copy the project"; return 1; }
    (cd "$copy" && patch -p1 --batch --forward -i "$root/$patch" >/dev/null) || { echo "$patch does not apply"; return 1; }
}

# Copy the tracked files, apply a fault PATCH and build the copy's cells into OUT
plant() {
    local patch=$1 out=$2
    local copy="$work/copy_$(basename "$patch" .patch)"
    copy_patched "$patch" "$copy" || return 1
    build_copy "$copy" "$copy/osa" || { echo "the faulted crate does not build"; return 1; }
    "$copy/osa" cells --out "$out" >/dev/null || { echo "the faulted cells do not build"; return 1; }
}

# Build the crate of the copy COPY and put its osa at BINARY; further
# arguments go to cargo build. The copies share target/fault for the
# dependencies, so a lock keeps another test's build from replacing the
# binary before it is taken. cargo takes a copy that was patched before
# another copy's build ended as already built, so the crate's own output is
# cleaned first.
build_copy() {
    local copy=$1 binary=$2
    mkdir -p "$root/target"
    flock "$root/target/fault.lock" bash -c 'cd "$1" && export CARGO_TARGET_DIR="$2/target/fault" \
        && cargo clean --release --quiet -p osadderstudy && cargo build --release --locked --quiet "${@:4}" \
        && cp "$2/target/fault/release/osa" "$3"' build_copy "$copy" "$root" "$binary" "${@:3}"
}

# Run the unit tests named by FILTER in the copy COPY, release build as in
# make test, under the lock of target/fault, with their output in LOG
test_copy() {
    local copy=$1 filter=$2 log=$3
    mkdir -p "$root/target"
    flock "$root/target/fault.lock" bash -c 'cd "$1" && export CARGO_TARGET_DIR="$2/target/fault" \
        && cargo clean --release --quiet -p osadderstudy && cargo test --release --locked --lib -- "$3"' test_copy "$copy" "$root" "$filter" >"$log" 2>&1
}

# Print the first ngspice error of LOG; succeeds when there is one
ngspice_error() {
    grep -m 1 -E '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|unknown subckt|^Warning from checkvalid|^Warning: (upper|lower) limit' "$1"
}

# Run a deck in a folder of its own with the project's start-up file
spice() {
    local deck=$1 folder=$2
    mkdir -p "$folder"
    cp "$deck" "$folder/deck.sp" || return 1
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' >"$folder/.spiceinit"
    (cd "$folder" && HOME="$folder" ngspice -b deck.sp >run.log 2>&1)
}

# Print one figure of a run log, or none; fails on a missing log, a line that
# is not a number or a figure printed twice
log_figure() {
    [ -f "$2" ] || { echo "no run log $2"; return 1; }
    awk -v name="$1" '
        $1 == name && $2 == "=" {
            if (NF != 3 || $3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "unparsed: " $0; bad = 1; exit 1 }
            count++
            value = $3
        }
        END {
            if (bad) exit 1
            if (count > 1) { print "printed " count " times"; exit 1 }
            print count ? value : "none"
        }' "$2"
}

# Find the sign-off run of BENCH at CORNER that make study kept, in run_folder
# and run_log. Fails with the reason in run_error when the log is missing or
# garbled, when the run did not finish, or when the log is older than the
# extracted netlists, the bench's own files or the sign-off configuration.
signoff_run() {
    local bench=$1 corner=$2 report="$root/build/signoff/osa/report.json" input used newest="" line
    run_folder="$root/build/signoff/osa/spec/$bench/$corner"
    run_log="$run_folder/run.log"
    [ -f "$run_folder/command.log.cmd" ] && run_log="$run_folder/command.log"
    run_error=""

    # Files of the run
    if [ ! -f "$run_log" ]; then
        run_error="there is no sign-off run of $bench at $corner ($run_log is missing); make study runs it"
        return 1
    fi
    if [ "$run_log" = "$run_folder/run.log" ] && [ ! -f "$run_folder/run.sp" ]; then
        run_error="the sign-off run of $bench at $corner has a log but no deck ($run_folder/run.sp)"
        return 1
    fi

    # Finished: signoff writes report.json last
    if [ ! -f "$report" ] || [ "$report" -ot "$run_log" ]; then
        run_error="the sign-off run that wrote $run_log did not finish ($report is missing or older)"
        return 1
    fi

    # Not older than what the run read
    for input in "$root"/build/extracted/*.spice "$root"/benches/"$bench".* "$root"/benches/"$bench"_* \
        "$root/signoff/osa.toml" "$root/signoff/osa.limits.toml"; do
        [ -e "$input" ] || continue
        [ "$input" -nt "$run_log" ] && newest=${input#"$root"/}
    done
    if [ -n "$newest" ]; then
        run_error="the sign-off run of $bench at $corner is stale: $newest is newer than $run_log; run make study again"
        return 1
    fi
    for input in "$root"/build/extracted/*.spice; do
        [ -f "$input" ] || continue
        used="$root/build/signoff/osa/netlists/$(basename "$input")"
        if [ -f "$used" ] && ! cmp -s "$input" "$used"; then
            run_error="the sign-off run of $bench at $corner is stale: it extracted another netlist than ${input#"$root"/}; run make study again"
            return 1
        fi
    done

    # Garbled: an ngspice error, or a figure line whose value is not a number
    if line=$(ngspice_error "$run_log"); then
        run_error="the sign-off run of $bench at $corner stopped on an error: $line"
        return 1
    fi
    line=$(grep -a -E '^[A-Za-z][A-Za-z0-9_]* = ' "$run_log" | grep -a -v -E '^[A-Za-z][A-Za-z0-9_]* = +[-+]?[0-9.]+([eE][-+]?[0-9]+)?$' | head -n 1)
    if [ -z "$(grep -a -m 1 -E '^[A-Za-z][A-Za-z0-9_]* = +[-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$run_log")" ]; then
        run_error="the sign-off run of $bench at $corner printed no figure in $run_log"
        return 1
    fi
    if [ -n "$line" ]; then
        run_error="the sign-off run of $bench at $corner has a garbled figure line in $run_log: $line"
        return 1
    fi
    echo "reading the sign-off run of $bench at $corner: ${run_log#"$root"/}, written $(date -u -r "$run_log" '+%Y-%m-%d %H:%M:%S UTC')"
}
