#!/bin/sh
# ============================================================================
# deck_cpu.sh  CPU seconds of a running ngspice deck
# ============================================================================
# A deck calls it from its control block as
#     shell sh $ROOT/benches/lib/deck_cpu.sh /proc/$$/stat
# where ngspice puts its own process id for $$.

# The line is printed with a colon, not as a figure, because signoff compares
# all figures of a bench's samples to see that mismatch acts, and a CPU time
# differs in every run.
stat=${1:?usage: deck_cpu.sh /proc/PID/stat}
ticks=$(getconf CLK_TCK) || exit 1
[ -r "$stat" ] || { echo "deck_cpu.sh: cannot read $stat" >&2; exit 1; }

# Fields 14 to 17 are the user and system ticks of the process and of the
# children it has waited for. The name in parentheses may hold spaces, so the
# fields are counted after its closing parenthesis.
awk -v ticks="$ticks" -v stat="$stat" '
    {
        sub(/^.*\) /, "")
        for (field = 12; field <= 15; ++field)
            if (NF < 15 || $field !~ /^[0-9]+$/) { garbled = 1; exit 1 }
        printf "cpu_deck_s: %.2f\n", ($12 + $13 + $14 + $15) / ticks
        found = 1
    }
    END {
        if (garbled || !found) { print "deck_cpu.sh: no CPU ticks in " stat > "/dev/stderr"; exit 1 }
    }' "$stat"
