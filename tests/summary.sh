#!/usr/bin/env bash
# Summary of the test scripts of make test

logs=$1
shift
failed=0
printf '%-18s %-8s %6s  %s\n' test result seconds "last line"
for name in "$@"; do
    status=missing seconds=- last="no log"
    if [ -f "$logs/$name.status" ]; then
        read -r code seconds <"$logs/$name.status"
        [ "$code" = 0 ] && status=pass || status="FAIL $code"
    fi
    [ -f "$logs/$name.log" ] && last=$(tail -n 1 "$logs/$name.log")
    [ "$status" = pass ] || failed=$((failed + 1))
    printf '%-18s %-8s %6s  %s\n' "$name" "$status" "$seconds" "$last"
done
echo "$(($# - failed)) of $# test scripts passed"
