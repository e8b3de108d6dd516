#!/usr/bin/env bash
# Tolerance record of the testmode bench
set -euo pipefail
root=$(pwd)
corner=${1:-tt}
product=${2:-}
copy=$root/build/records/tolerance
old=$root/build/records/tolerance_old_$corner
lsb_mv=$(awk 'BEGIN { printf "%.9g", 900 / 16384 }')
mkdir -p "$root/build/records"
exec > >(tee "$root/build/records/tolerance_$corner.log") 2>&1

echo "tolerance: commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with uncommitted changes'), corner $corner"

# Copy the tracked files of the project, without build/
echo "tolerance: copying the project to $copy"
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"

# Give the copy's testmode bench its earlier tolerance
echo "tolerance: applying tests/records/tolerance.patch to the copy"
patch -d "$copy" -p1 --forward < tests/records/tolerance.patch
if grep -q 'xtrtol\|tester_idle$' "$copy/benches/testmode.sh"; then
  echo "tolerance: the copy's testmode bench still sets xtrtol or holds the idle tester"
  exit 1
fi
make -C "$copy" all

# Run the copy, and the product unless a run of it is given
echo "tolerance: signoff sim signoff/cactra.toml testmode --corner $corner --samples 2 on the copy"
(cd "$copy" && signoff sim signoff/cactra.toml testmode --corner "$corner" --samples 2 -j 2 --out "$old") \
  > "$old.log" 2>&1 || { cat "$old.log"; echo "tolerance: the copy's run failed"; exit 1; }
if [[ -z $product ]]; then
  product=$root/build/records/tolerance_new_$corner
  echo "tolerance: signoff sim signoff/cactra.toml testmode --corner $corner --samples 2 on the product"
  signoff sim signoff/cactra.toml testmode --corner "$corner" --samples 2 -j 2 --out "$product" \
    > "$product.log" 2>&1 || { cat "$product.log"; echo "tolerance: the product's run failed"; exit 1; }
fi

# Compare each sample's words and held bits
missed=0
for sample in 1 2; do
  before=$old/spec/testmode/${corner}_sample_$sample/command.log
  after=$product/spec/testmode/${corner}_sample_$sample/command.log
  for log in "$before" "$after"; do
    [[ -f $log ]] || { echo "tolerance: no $log"; exit 1; }
  done
  echo "tolerance: sample $sample, earlier tolerance against the product"
  for name in word_test_mv word_short_mv python_test_mv cpu_test_s cpu_short_s d_changes_p2_test d_changes_p2_short; do
    values=()
    for log in "$before" "$after"; do
      if [[ $name == python_test_mv ]]; then
        value=$(awk '$1 == "word_test_mv" { word = $3 } $1 == "word_check_mv" { check = $3 } END { if (word != "" && check != "") printf "%.7g", word - check }' "$log")
      else
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log")
      fi
      [[ -n $value ]] || { echo "tolerance: $log prints no $name"; exit 1; }
      values+=("$value")
    done
    verdict=""
    case $name in
      *_mv)
        if awk -v a="${values[0]}" -v b="${values[1]}" -v bound="$lsb_mv" 'BEGIN { d = a - b; exit !(d <= 2 * bound + 1e-9 && d >= -2 * bound - 1e-9) }'; then
          verdict="within 2 LSB"
        else
          verdict="apart by more than 2 LSB"
          missed=1
        fi ;;
      d_changes_*)
        if [[ ${values[0]} == 0 && ${values[1]} == 0 ]]; then
          verdict="no clock"
        else
          verdict="a clock changed D in p2"
          missed=1
        fi ;;
    esac
    printf 'tolerance:   %-20s %12s %12s  %s\n' "$name" "${values[0]}" "${values[1]}" "$verdict"
  done
done
exit $missed
