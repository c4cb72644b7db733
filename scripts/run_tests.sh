#!/usr/bin/env bash
set -u
jobs=${TEST_JOBS:-4}
mkdir -p build/tests
names=()

# START
# Up to $jobs tests run at once. Each leaves its log and its exit status.
while IFS= read -r line; do
    [ -z "$line" ] && continue
    name=${line%%:*}
    command=${line#*:}
    names+=("$name")
    rm -f "build/tests/$name.status"
    (bash -c "$command" > "build/tests/$name.log" 2>&1; echo $? > "build/tests/$name.status") &
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
        wait -n
    done
done
wait

# REPORT
passed=0
failed=0
for name in "${names[@]}"; do
    log=build/tests/$name.log
    if [ "$(cat "build/tests/$name.status" 2>/dev/null)" = "0" ]; then
        passed=$((passed + 1))
        echo "pass  $name"
    else
        failed=$((failed + 1))
        echo "FAIL  $name (log: $log)"
        tail -n 20 "$log" | sed 's/^/      /'
    fi
done
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
