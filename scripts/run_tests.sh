#!/usr/bin/env bash
set -u
passed=0
failed=0
missed=()
while IFS= read -r line; do
    [ -z "$line" ] && continue
    name=${line%%:*}
    command=${line#*:}
    log=build/tests/$name.log
    mkdir -p build/tests
    if bash -c "$command" >"$log" 2>&1; then
        passed=$((passed + 1))
        echo "pass  $name"
    else
        failed=$((failed + 1))
        missed+=("$name")
        echo "FAIL  $name (log: $log)"
        tail -n 20 "$log" | sed 's/^/      /'
    fi
done
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
