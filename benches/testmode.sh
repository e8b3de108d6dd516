#!/usr/bin/env bash
# testmode bench runs
set -euo pipefail
root=$(pwd)
source "$root/benches/cpu_time.sh"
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
# sample's mismatch draws are the same in each. The body's own lines for the
# parameters given here are dropped, because a later .param wins in ngspice.
# The solver lines set device bypass where the corner takes it.
compose() {
  local name=$1 body=$2 parameters=$3 options=${4:-} tester=${5:-tester_cosim} solver=${6:-}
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
    [[ -z $solver ]] || echo "$solver"
    expand "$root/benches/$body" | sed -E -e "/$drop/d" -e "s/ tester_cosim\$/ $tester/"
  } > "$folder/run.sp"

  # Start ngspice as the other benches do
  # ngspice lowers trtol from 7 to 1 for any XSPICE device, so the co-simulated
  # run would take about 1.8 times the time points of the dc bench, whose
  # forced time points were validated at trtol 7. xtrtol keeps 7.
  printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set ngbehavior=hsa" "set xtrtol=7" \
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
  # Accept the co-simulation's own rollback report and nothing else
  # At trtol 7 ngspice can reject a step just after the tester changed an
  # output, and Icarus then reports a time reversal of a few tens of ps. Its
  # word is still checked against the Python sinc2 of the same bitstream.
  local errors
  errors=$(grep -E '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|could not find a valid modelname|simulation\(s\) aborted' "$folder/run.log" \
    | grep -v -E '^Error: time reversal \([-+0-9.eE]+->[-+0-9.eE]+\) in Icarus Shim VPI!$' || true)
  if [[ -n $errors ]]; then
    echo "testmode: the $name run reported an error, see $folder/run.log"
    exit 1
  fi
  echo "testmode: the $name run reported $(grep -c -E '^Error: time reversal' "$folder/run.log" || true) time reversals of the co-simulation"
}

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

# Place the forced time points at this corner's clock edges
compose edges edges.sp ""
run edges
windows=$(awk '/^(decide_from|rise_step|settle_from|settle_step) = / { printf "%s=%s ", $1, $3 }' "$SIGNOFF_DIR/edges/run.log")
if [[ $(wc -w <<< "$windows") -ne 4 ]]; then
  echo "testmode: the edges run did not print its four window parameters, see $SIGNOFF_DIR/edges/run.log"
  exit 1
fi
echo "testmode: forced time points at $windows"

# Choose device bypass at this corner
solver=$(python3 -m cactra.solver options "$SIGNOFF_CORNER")
echo "testmode: solver lines at $SIGNOFF_CORNER: ${solver:-none}"

# Run the modulator with the tester, and with the outside short
# In the outside-short run test stays low, so the tester would only hold
# short low. tester_idle stands in for it there, with short driven low
# through the same two kit buffers, so that run holds no XSPICE device.
# signoff counts one core for this bench, so the runs go one at a time.
compose test testmode.sp "tmode=1 vlive=0.7 $windows" "" tester_cosim "$solver"
compose short testmode.sp "tmode=0 vlive=$short_input $windows" "" tester_idle "$solver"
run test
run short

# Measure integrator1's drift with the test short and with the outside short
# One transient from the defined start takes both windows, the test short
# first and then the outside short, at reltol 1e-4 (benches/drift.sp).
compose drift drift.sp "vlive=0.7 tst=1 asub=0 tsub=0 vshort=$short_input" "reltol=1e-4"
run drift

# Print the CPU time of every run, and the solver's counts of the long ones
for name in edges test short drift; do
  seconds=$(awk '$1 == "cpu_s" && $2 == "=" { print $3 }' "$SIGNOFF_DIR/$name/run.log")
  if [[ -z $seconds ]]; then
    echo "testmode: the $name run printed no cpu_s, see $SIGNOFF_DIR/$name/run.log"
    exit 1
  fi
  echo "cpu_${name}_s = $seconds"
done
for name in test short; do
  counts=$(python3 -m cactra.solver counts "$SIGNOFF_DIR/$name/rusage.txt") || exit 1
  sed "s/^/${name}_/" <<< "$counts"
done

# Collect the files and decimate
for name in test short; do
  value=$(awk -v name="${name}_mv" '$1 == name && $2 == "=" { print $3; exit }' "$SIGNOFF_DIR/drift/run.log")
  if [[ -z $value ]]; then
    echo "testmode: the drift run printed no ${name}_mv, see $SIGNOFF_DIR/drift/run.log"
    exit 1
  fi
  echo "$value" > "$SIGNOFF_DIR/drift_$name.txt"
done
cp "$SIGNOFF_DIR/test/bits.txt" "$SIGNOFF_DIR/bits_test.txt"
cp "$SIGNOFF_DIR/test/word.txt" "$SIGNOFF_DIR/word_test.txt"
cp "$SIGNOFF_DIR/short/bits.txt" "$SIGNOFF_DIR/bits_short.txt"
python3 -m cactra.post testmode
print_cpu_seconds
