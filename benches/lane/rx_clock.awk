# ============================================================================
# rx_clock.awk  rx_lane.sp with parts left out and a stand-in front end
# ============================================================================
# Usage: awk -v name=SUBCKT -v drop="INSTANCE ..." -f rx_clock.awk rx_lane.sp
# The listed instances (with their continuation lines) are dropped, and the
# CTLE instance takes the subcircuit ctle_stand_in, which each deck defines
# with the CTLE's ports. Every other line of rx_lane.sp passes through, so the
# block runs always see the lane's own clock network and loads.

BEGIN {
    count = split(drop, names, " ")
    for (i = 1; i <= count; ++i) wanted[names[i]] = 1
    if (name == "") name = "rx_clock"
}

/^\.subckt rx_lane / { sub(/rx_lane/, name); subckt = 1 }
/^\+/ { if (dropping) next }
!/^\+/ {
    dropping = ($1 in wanted)
    if (dropping) { found[$1] = 1; next }
}
/^xctle / {
    if ($NF != "ctle") { print "rx_clock.awk: xctle does not end in ctle" > "/dev/stderr"; exit 1 }
    $NF = "ctle_stand_in"
    replaced = 1
}
/^\.ends rx_lane/ { print ".ends " name; ended = 1; next }
{ print }
END {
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
