# CPU time of the calling ngspice run

# Walk up from this shell to the ngspice process, and print its user and
# system time so far. ngspice's own analysis time is wall-clock time, which
# grows with the load of the machine.
pid=$$
while [ "$pid" -gt 1 ]; do
  name=$(cat /proc/$pid/comm 2>/dev/null) || break
  if [ "$name" = ngspice ]; then
    awk -v ticks="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "\ncpu_s = %.2f\n", ($12 + $13) / ticks }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ sub(/^.*\) /, ""); print $2 }' /proc/$pid/stat)
done
echo "cpu_time: no ngspice process above this shell" >&2
exit 1
