# CPU time of a bench script

# Print the user and system time of this shell and every child it waited for
# bash's times gives two lines of "XmY.YYYs XmY.YYYs", the shell's and its
# children's, and a child's count holds every descendant that it waited for.
# times must run in this shell, not in a pipeline or a command substitution,
# whose subshell has no children of its own, so it writes to a file first.
print_cpu_seconds() {
  local record
  record=$(mktemp)
  times > "$record"
  awk '
    function seconds(field,   parts) { split(field, parts, "m"); return parts[1] * 60 + parts[2] }
    { total += seconds($1) + seconds($2) }
    END { if (NR != 2) exit 1; printf "cpu_s = %.1f\n", total }' "$record" || {
    rm -f "$record"
    echo "cpu_time: bash's times gave no two lines" >&2
    return 1
  }
  rm -f "$record"
}
