# ============================================================================
# rx_clock.awk  rx_lane.sp with the front end replaced by a bench stand-in
# ============================================================================
# The termination and its input wires are dropped, and the CTLE instance
# takes the subcircuit ctle_stand_in, which each deck defines with the CTLE's
# ports. Any other change to rx_lane.sp passes through, so the block runs
# always see the lane's own clock network and loads.

function drop(line) {
    return line ~ /^xterm / || line ~ /^xwire_inp / || line ~ /^xwire_inn /
}

/^\.subckt rx_lane / { sub(/rx_lane/, "rx_clock"); subckt = 1 }
/^\+/ { if (dropping) next }
!/^\+/ {
    dropping = drop($0)
    if (dropping) { dropped++; next }
}
/^xctle / {
    if ($NF != "ctle") { print "rx_clock.awk: xctle does not end in ctle" > "/dev/stderr"; exit 1 }
    $NF = "ctle_stand_in"
    replaced++
}
/^\.ends rx_lane/ { print ".ends rx_clock"; ended = 1; next }
{ print }
END {
    if (!subckt || !ended || dropped != 3 || replaced != 1) {
        printf "rx_clock.awk: rx_lane.sp no longer has xterm, xctle, xwire_inp and xwire_inn on lines of their own\n" > "/dev/stderr"
        exit 1
    }
}
