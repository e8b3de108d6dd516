# CPU seconds of an ngspice run, from the rusage files of its analyses
# A reset starts the circuit's counters again, so each analysis that a deck
# runs before a reset is written to a file of its own and summed here.
/^Total analysis time/ { total += $NF; found = 1 }
END {
  if (!found) exit 1
  printf "\ncpu_s = %.2f\n", total
}
