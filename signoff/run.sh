#!/usr/bin/env bash
# Sign-off runs in turn
set -uo pipefail

# Take the cores that this shell may use
# nproc gives OMP_NUM_THREADS when it is set, as CI sets it for ngspice, so
# it is asked without it.
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

# Count the simulator processes once a second
# signoff counts one core for each bench run, and every bench starts one
# ngspice at a time, so the configurations run one after the other on every
# core and the count should never pass the number of cores.
count_file=$(mktemp)
echo 0 > "$count_file"
(
  most=0
  while :; do
    now=$(pgrep -c -x ngspice || true)
    if (( now > most )); then
      most=$now
      echo "$most" > "$count_file"
    fi
    sleep 1
  done
) &
counter=$!

# Run each configuration on every core
status=0
for config in "$@"; do
  name=$(basename "$config" .toml)
  log=build/$name.signoff.log
  echo "signoff run $config -j $cores, output in $log"
  started=$SECONDS
  signoff run "$config" -j "$cores" > "$log" 2>&1 || status=1
  echo
  echo "signoff run $config"
  cat "$log"
  echo "$name: $((SECONDS - started)) s"
done

kill "$counter" 2>/dev/null
wait "$counter" 2>/dev/null
echo "ngspice processes at once, most: $(cat "$count_file") on $cores cores"
rm -f "$count_file"
exit "$status"
