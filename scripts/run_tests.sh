#!/usr/bin/env bash
# Runs the project's own tests and prints one closing line for all of them.
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
status=0

# Measurement code
log=$(mktemp)
python3 -m unittest discover -s tests -p 'test_*.py' -v >"$log" 2>&1 || status=1
cat "$log"
ran=$(sed -n 's/^Ran \([0-9]*\) tests\{0,1\} in.*/\1/p' "$log")
bad=$(grep -Eo '(failures|errors)=[0-9]+' "$log" | awk -F= '{ sum += $2 } END { print sum + 0 }')
if [ -z "$ran" ] || [ "$ran" -eq 0 ]; then
    echo "unittest ran no test"
    failed=$((failed + 1))
    status=1
else
    bad=${bad:-0}
    passed=$((passed + ran - bad))
    failed=$((failed + bad))
fi
rm -f "$log"

# lna_ctrl directed test, RTL and gates
for target in rtl gates; do
    log=$(mktemp)
    make --no-print-directory "test-ctrl-$target" >"$log" 2>&1 || status=1
    cat "$log"
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "lna_ctrl $target test printed no count"
        failed=$((failed + 1))
        status=1
    else
        passed=$((passed + ${line%% passed*}))
        rest=${line#*, }
        failed=$((failed + ${rest%% failed}))
    fi
    rm -f "$log"
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && exit "$status"
exit 1
