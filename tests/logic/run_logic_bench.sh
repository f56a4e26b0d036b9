#!/bin/sh
# Logic bench figures: failed cases and unknown outputs after reset
cd "$(dirname "$0")/../.." || exit 2
log_dir=build/logic
mkdir -p "$log_dir" || exit 2

make --no-print-directory -f rtl.mk logic-test > "$log_dir/logic_test.log" 2>&1
cat "$log_dir/logic_test.log"
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log_dir/logic_test.log" | tail -n 1)

# cocotb bench of the logic against the model
python3 tests/cocotb/run.py --build "$log_dir/cocotb" > "$log_dir/cocotb.log" 2>&1
cat "$log_dir/cocotb.log"
model_summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log_dir/cocotb.log" | tail -n 1)

make --no-print-directory -f rtl.mk logic-reset > "$log_dir/logic_reset.log" 2>&1
reset_status=$?
grep -v "^unknown_outputs = " "$log_dir/logic_reset.log"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log_dir/logic_reset.log" | tail -n 1)

# A bench that did not run gives no figure and fails
status=0
failed() { echo "$1" | sed 's/.*passed, \([0-9]*\) failed/\1/'; }
if [ -n "$summary" ] && [ -n "$model_summary" ]; then
  echo "failed_cases = $(( $(failed "$summary") + $(failed "$model_summary") ))"
else
  echo "logic bench did not run whole"
  status=1
fi
if [ "$reset_status" -eq 0 ] && [ -n "$unknown" ]; then
  echo "unknown_outputs = $unknown"
else
  echo "reset test did not run"
  status=1
fi

# CPU of every process the bench started: the second line of times, user and system. times
# must run in this shell, not in a pipe's subshell, to see them.
times > "$log_dir/times.txt"
echo "cpu_min = $(awk 'NR == 2 { split($0, part, /[ms]+/)
  printf "%.3g", (part[1] * 60 + part[2] + part[3] * 60 + part[4]) / 60 }' "$log_dir/times.txt")"
exit $status
