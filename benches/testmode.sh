#!/usr/bin/env bash
# testmode bench runs
set -euo pipefail
root=$(pwd)
stdcells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Copy a bench file with its project includes inlined
# ngspice does not expand $ROOT, and the tester's model line names its
# compiled logic through it, so every project include is written out in place.
expand() {
  local line
  while IFS= read -r line; do
    if [[ $line =~ ^\.include\ \$ROOT/(.*)$ ]]; then
      expand "$root/${BASH_REMATCH[1]}"
    else
      printf '%s\n' "${line//\$ROOT/$root}"
    fi
  done < "$1"
}

# Write one deck from a bench body, with its parameters and any options
# Decks of one body differ only in their parameter and option lines, so the
# sample's mismatch draws are the same in each. Parameters given here replace
# the body's own lines for them, because a later .param wins in ngspice.
compose() {
  local name=$1 body=$2 parameters=$3 options=${4:-}
  local folder=$SIGNOFF_DIR/$name
  local drop='^\.param vlive='
  [[ $parameters != *decide_from* ]] || drop+='|^\.param decide_from='
  mkdir -p "$folder"
  {
    echo "* testmode $name run, $SIGNOFF_CORNER sample seed ${SIGNOFF_SEED:-none}"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $stdcells"
    [[ -z $parameters ]] || echo ".param $parameters"
    [[ -z $options ]] || echo ".option $options"
    expand "$root/benches/$body" | sed -E "/$drop/d"
  } > "$folder/run.sp"

  # Start ngspice as the other benches do
  printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set ngbehavior=hsa" \
    > "$folder/.spiceinit"
}

# Run one deck and check its log
run() {
  local name=$1
  local folder=$SIGNOFF_DIR/$name
  echo "testmode: running the $name run"
  (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || {
    echo "testmode: ngspice failed in the $name run, see $folder/run.log"
    exit 1
  }
  if grep -E -q '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|could not find a valid modelname|simulation\(s\) aborted' "$folder/run.log"; then
    echo "testmode: the $name run reported an error, see $folder/run.log"
    exit 1
  fi
}

# Place the forced time points at this corner's clock edges
compose edges edges.sp ""
run edges
windows=$(awk '/^(decide_from|rise_step|settle_from|settle_step) = / { printf "%s=%s ", $1, $3 }' "$SIGNOFF_DIR/edges/run.log")
if [[ $(wc -w <<< "$windows") -ne 4 ]]; then
  echo "testmode: the edges run did not print its four window parameters, see $SIGNOFF_DIR/edges/run.log"
  exit 1
fi
echo "testmode: forced time points at $windows"

# Take the known-answer input of the outside-short runs
# SIGNOFF_SHORT_INPUT_MV (set by signoff sim --at short_input_mv=...) puts a
# small differential input on the pins in the short and drift_short runs, so
# that the bench can be shown to read it. Unset, it is 0 and the runs are the
# product's own.
short_input_mv=${SIGNOFF_SHORT_INPUT_MV-0}
if [[ ! $short_input_mv =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$ ]]; then
  echo "testmode: SIGNOFF_SHORT_INPUT_MV is '$short_input_mv', not a number of millivolts"
  exit 1
fi
short_input=$(awk -v mv="$short_input_mv" 'BEGIN { printf "%.9g", mv / 1000 }')
[[ $short_input == 0 ]] || echo "testmode: known-answer input of $short_input_mv mV on the outside-short runs"

# Run the modulator with the tester, then with the outside short
compose test testmode.sp "tmode=1 vlive=0.7 $windows"
run test
compose short testmode.sp "tmode=0 vlive=$short_input $windows"
run short
for name in edges test short; do
  awk -v run="$name" '/Total analysis time/ { print "cpu_" run "_s = " $NF }' "$SIGNOFF_DIR/$name/rusage.txt"
done

# Measure integrator1's drift with the test short and with the outside short
# One transient from the defined start takes both windows, the test short
# first and then the outside short, at reltol 1e-4 (benches/drift.sp).
compose drift drift.sp "vlive=0.7 tst=1 asub=0 tsub=0 vshort=$short_input" "reltol=1e-4"
run drift
for name in test short; do
  value=$(awk -v name="${name}_mv" '$1 == name && $2 == "=" { print $3; exit }' "$SIGNOFF_DIR/drift/run.log")
  if [[ -z $value ]]; then
    echo "testmode: the drift run printed no ${name}_mv, see $SIGNOFF_DIR/drift/run.log"
    exit 1
  fi
  echo "$value" > "$SIGNOFF_DIR/drift_$name.txt"
done
awk '$1 == "cpu_s" && $2 == "=" { print "cpu_drift_s = " $3 }' "$SIGNOFF_DIR/drift/run.log"

# Collect the files and decimate
cp "$SIGNOFF_DIR/test/bits.txt" "$SIGNOFF_DIR/bits_test.txt"
cp "$SIGNOFF_DIR/test/word.txt" "$SIGNOFF_DIR/word_test.txt"
cp "$SIGNOFF_DIR/short/bits.txt" "$SIGNOFF_DIR/bits_short.txt"
python3 -m cactra.post testmode
