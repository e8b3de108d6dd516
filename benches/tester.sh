#!/usr/bin/env bash
# tester bench
set -euo pipefail
root=$(pwd)
source "$root/benches/cpu_time.sh"
folder=${SIGNOFF_DIR:-${1:-}}
if [[ -z $folder ]]; then
  echo "tester: give a run folder, or run under signoff with SIGNOFF_DIR set"
  exit 1
fi
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

# Print the one figure that a run's log gives, or stop
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [[ $(wc -l <<< "$lines") -ne 1 || -z $lines ]]; then
    echo "tester: $log gives no single $name, see $folder/$log"
    exit 1
  fi
  echo "$lines"
}

# Write the bitstreams and their expected words
echo "tester: writing the expected words of tests/cases/tester_*.txt"
rm -rf "$folder/cases"
cases=(tests/cases/tester_*.txt)
if [[ ! -f ${cases[0]} ]]; then
  echo "tester: no case files under $root/tests/cases"
  exit 1
fi
python3 -m cactra.tester_cases "$folder/cases" "${cases[@]}"
cd "$folder"

# Compile the tester with each bench
for bench in tester_tb tester_reset; do
  echo "tester: compiling $bench"
  rm -f "$bench.vvp"
  iverilog -g2012 -Wall -s "$bench" -o "$bench.vvp" "$root/rtl/tester.sv" "$root/benches/$bench.sv" \
    > "$bench.compile.log" 2>&1 || {
    cat "$bench.compile.log"
    echo "tester: $bench did not compile"
    exit 1
  }
done

# Run the self-checking bench
echo "tester: running tester_tb on ${#cases[@]} cases"
vvp -n tester_tb.vvp +cases=cases > tester_tb.log 2>&1 || {
  tail -n 20 tester_tb.log
  echo "tester: tester_tb failed to run, see $folder/tester_tb.log"
  exit 1
}
grep -E '^(FAIL|tester_tb:)' tester_tb.log || true
if ! grep -q -E "^tester_tb: ${#cases[@]} cases, [1-9][0-9]* words checked" tester_tb.log; then
  echo "tester: tester_tb did not play every case, see $folder/tester_tb.log"
  exit 1
fi
figure failures tester_tb.log

# Run the reset test
echo "tester: running tester_reset"
vvp -n tester_reset.vvp > tester_reset.log 2>&1 || {
  tail -n 20 tester_reset.log
  echo "tester: tester_reset failed to run, see $folder/tester_reset.log"
  exit 1
}
grep -E '^tester_reset:' tester_reset.log || true
figure unknown_outputs tester_reset.log
print_cpu_seconds
