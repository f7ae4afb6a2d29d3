# ============================================================================
# rx_clock.awk  rx_lane.sp with parts left out and a stand-in front end
# ============================================================================
# Usage: awk -v name=SUBCKT -v drop="INSTANCE ..." [-v nets="NET ..."] -f rx_clock.awk rx_lane.sp
# Each listed instance, and each instance with a node among the listed nets,
# is dropped with its continuation lines. The CTLE instance takes the
# subcircuit ctle_stand_in, which each deck defines with the CTLE's ports.
# Every other line of rx_lane.sp passes through, so the block runs always see
# the lane's own clock network and loads.

BEGIN {
    count = split(drop, names, " ")
    for (i = 1; i <= count; ++i) wanted[names[i]] = 1
    count = split(nets, list, " ")
    for (i = 1; i <= count; ++i) dropped_net[list[i]] = 1
    if (name == "") name = "rx_clock"
}

# One statement is a line and its continuation lines.
function flush(    i, fields, n, first, drop_it) {
    if (statement == "") return
    n = split(statement, fields, /[ \t\n+]+/)
    first = fields[1] == "" ? fields[2] : fields[1]
    drop_it = (first in wanted)
    if (drop_it) found[first] = 1
    if (!drop_it && first ~ /^x/ && subckt && !ended)
        for (i = 2; i <= n; ++i)
            if ((fields[i] in dropped_net) && fields[i] != "") { drop_it = 1; break }
    if (!drop_it) print statement
    statement = ""
}

/^\+/ { statement = statement "\n" $0; next }
{ flush() }
/^\.subckt rx_lane / { sub(/rx_lane/, name); subckt = 1; print; next }
/^xctle / {
    if ($NF != "ctle") { print "rx_clock.awk: xctle does not end in ctle" > "/dev/stderr"; exit 1 }
    $NF = "ctle_stand_in"
    replaced = 1
}
/^\.ends rx_lane/ { print ".ends " name; ended = 1; next }
{ statement = $0 }
END {
    flush()
    for (instance in wanted)
        if (!(instance in found)) {
            printf "rx_clock.awk: rx_lane.sp has no instance %s\n", instance > "/dev/stderr"
            exit 1
        }
    if (!subckt || !ended || !replaced) {
        print "rx_clock.awk: rx_lane.sp lacks its subcircuit lines or xctle" > "/dev/stderr"
        exit 1
    }
}
