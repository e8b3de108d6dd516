#!/usr/bin/env bash
# Negated-word record
set -euo pipefail
root=$(pwd)
copy=$root/build/records/negated_word
out=$root/build/records/negated_word_signoff
mkdir -p "$root/build/records"
exec > >(tee "$root/build/records/negated_word.log") 2>&1

echo "negated_word: commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# Copy the tracked files of the project, without build/
echo "negated_word: copying the project to $copy"
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"

# Negate the copy's word and rebuild its tester
echo "negated_word: applying tests/records/negated_word.patch to the copy"
patch -d "$copy" -p1 --forward < tests/records/negated_word.patch
grep -q 'word <= -next_sum;' "$copy/rtl/tester.sv" || {
  echo "negated_word: the copy's word is not negated"
  exit 1
}
make -C "$copy" all

# Run the testmode bench on the copy at tt samples 1 and 2
# signoff takes no single sample, so both run, one after the other. Its exit
# status is printed and not judged, because the failed row is the result
# expected here.
echo "negated_word: signoff sim signoff/cactra.toml testmode --corner tt --samples 2 -j 1"
status=0
(cd "$copy" && signoff sim signoff/cactra.toml testmode --corner tt --samples 2 -j 1 --out "$out") \
  > "$out.log" 2>&1 || status=$?
cat "$out.log"
echo "negated_word: signoff exited with status $status"

# Print each sample's word figures
for log in $(find "$out" -name command.log | sort); do
  echo "negated_word: ${log#"$out"/}"
  grep -E '^(word_test_mv|word_check_mv|short_difference_mv|word_error_mv) = ' "$log" || true
done

# Report the offset_word row as signoff judged it
row=$(grep -m1 '^row offset_word,' "$out.log" || true)
if [[ -z $row ]]; then
  echo "negated_word: signoff printed no offset_word row"
  exit 1
fi
if grep -Eqi 'missed|fail' <<< "$row"; then
  echo "negated_word: offset_word failed on the negated word, as expected"
else
  echo "negated_word: offset_word did not fail on the negated word"
  exit 1
fi
