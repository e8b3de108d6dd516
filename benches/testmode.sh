#!/usr/bin/env bash
# testmode bench runs
set -euo pipefail
root=$(pwd)
stdcells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Write and run one deck
# Both decks are the same netlist with different source values, so the
# sample's mismatch draws are the same in both.
run() {
  local name=$1 tmode=$2 vlive=$3
  local folder=$SIGNOFF_DIR/$name
  mkdir -p "$folder"
  {
    echo "* testmode $name run, $SIGNOFF_CORNER sample seed $SIGNOFF_SEED"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $stdcells"
    echo ".param tmode=$tmode vlive=$vlive"
    sed "s|\$ROOT|$root|g" "$root/benches/testmode.sp"
  } > "$folder/run.sp"
  echo "testmode: running the $name run"
  (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || {
    echo "testmode: ngspice failed in the $name run, see $folder/run.log"
    exit 1
  }
  if grep -E -i -q '^error|mismatched|could not find|singular matrix|timestep too small' "$folder/run.log"; then
    echo "testmode: the $name run reported an error, see $folder/run.log"
    exit 1
  fi
  awk -v run="$name" '/Total analysis time/ { print "cpu_" run "_s = " $NF }' "$folder/rusage.txt"
}

run test 1 0.7
run short 0 0

# Collect the files and decimate
cp "$SIGNOFF_DIR/test/bits.txt" "$SIGNOFF_DIR/bits_test.txt"
cp "$SIGNOFF_DIR/test/word.txt" "$SIGNOFF_DIR/word_test.txt"
cp "$SIGNOFF_DIR/short/bits.txt" "$SIGNOFF_DIR/bits_short.txt"
python3 -m cactra.post testmode
