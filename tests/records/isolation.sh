#!/usr/bin/env bash
# Isolation record of the substrate bench
set -euo pipefail
root=$(pwd)
copy=$root/build/records/isolation
corners=(tt ss_cold)
mkdir -p "$root/build/records"
exec > >(tee "$root/build/records/isolation.log") 2>&1

echo "isolation: commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# Copy the tracked files of the project, without build/
echo "isolation: copying the project to $copy"
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"

# Tie the copy's p-well bodies and inner ring to the substrate
echo "isolation: applying tests/records/isolation.patch to the copy"
patch -d "$copy" -p1 --forward < tests/records/isolation.patch
grep -q '^rpw vssq vsub ' "$copy/benches/int1_fixture.spice" \
  || { echo "isolation: the copy's fixture still returns vssq to ground"; exit 1; }
make -C "$copy" all

# Run the substrate bench of the drawn core on both, all four at once
# Each signoff sim starts its two samples together, so the eight runs
# need eight cores. The script waits for these four by their process ids,
# because a bare wait also waits for the tee above, which never ends.
pids=()
for corner in "${corners[@]}"; do
  for side in product copy; do
    folder=$root/build/records/isolation_${side}_$corner
    where=$root
    [[ $side == copy ]] && where=$copy
    echo "isolation: signoff sim signoff/integrator1.toml substrate --corner $corner --samples 2 on the $side"
    (cd "$where" && signoff sim signoff/integrator1.toml substrate --corner "$corner" --samples 2 -j 2 --out "$folder") \
      > "$folder.log" 2>&1 &
    pids+=($!)
  done
done
# A copy that misses a row makes its signoff sim end non-zero, so each
# status is left to the check of its logs below.
for pid in "${pids[@]}"; do
  wait "$pid" || true
done

# Print each sample's shift
for corner in "${corners[@]}"; do
  for side in product copy; do
    folder=$root/build/records/isolation_${side}_$corner
    for sample in 1 2; do
      log=$folder/spec/substrate/${corner}_sample_$sample/run.log
      value=$(awk '$1 == "shift_mv" && $2 == "=" { print $3 }' "$log" 2>/dev/null || true)
      [[ -n $value ]] || { echo "isolation: $log prints no shift_mv"; exit 1; }
      printf 'isolation: %-8s %-7s sample %d  shift_mv = %s\n' "$corner" "$side" "$sample" "$value"
    done
  done
done
