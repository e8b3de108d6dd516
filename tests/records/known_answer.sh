#!/usr/bin/env bash
# Known-answer record
set -euo pipefail
input_mv=$1
name=known_answer_$input_mv
out=build/records/${name}_signoff
tolerance_mv=0.06
mkdir -p build/records
exec > >(tee "build/records/$name.log") 2>&1

echo "known_answer: commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# Run the testmode bench at tt samples 1 and 2 with the input on the outside short
# signoff takes no single sample, so both run, one after the other. The
# offset_word row is expected to fail here, because the outside-short runs no
# longer see a short, so signoff's status is printed and not judged.
echo "known_answer: signoff sim signoff/cactra.toml testmode --corner tt --samples 2 -j 1 --at short_input_mv=$input_mv"
status=0
signoff sim signoff/cactra.toml testmode --corner tt --samples 2 -j 1 --at "short_input_mv=$input_mv" --out "$out" \
  || status=$?
echo "known_answer: signoff exited with status $status"

# Compare each sample's reading with the applied input
logs=$(find "$out" -name command.log | sort)
if [[ $(wc -w <<< "$logs") -ne 2 ]]; then
  echo "known_answer: two command.log files are expected under $out, one a sample"
  exit 1
fi
missed=0
for log in $logs; do
  read_mv=$(awk '$1 == "known_answer_mv" && $2 == "=" { print $3 }' "$log")
  where=${log#"$out"/}
  if [[ -z $read_mv ]]; then
    echo "known_answer: $where holds no known_answer_mv"
    missed=1
  elif awk -v read="$read_mv" -v applied="$input_mv" -v tolerance="$tolerance_mv" \
      'BEGIN { error = read - applied; exit !(error <= tolerance && error >= -tolerance) }'; then
    echo "known_answer: $where read $read_mv mV for $input_mv mV applied, within $tolerance_mv mV"
  else
    echo "known_answer: $where read $read_mv mV for $input_mv mV applied, off by more than $tolerance_mv mV"
    missed=1
  fi
done
exit $missed
