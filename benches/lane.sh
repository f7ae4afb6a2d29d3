#!/usr/bin/env bash
# ============================================================================
# lane.sh  transistor lane at one corner, from block runs to bit compare
# ============================================================================
set -euo pipefail

root=$PWD
bin=$root/build/bin
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
delay_ps=1000            # bench bit clock to transmitter, shared with the model
preamble=80
frontend_tail_ps=14000   # channel delay plus the 16 UI that the di-bit fit reads
lane_tail_ps=20000       # channel delay plus deserialiser latency
settle_ps=750            # after each interpolator step
window_ps=1000

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
fail() {
    echo "lane: $*" >&2
    exit 1
}

# Children's user and system seconds, from the file that times wrote. The
# builtin must run in this shell, since a subshell starts from zero.
children_seconds() {
    awk 'NR == 2 { gsub(/s/, ""); split($1, user, "m"); split($2, kernel, "m");
                   printf "%.3f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' times.txt
}

figures=()
step() {
    local name=$1
    shift
    times > times.txt
    local before
    before=$(children_seconds)
    if ! "$@" > "$name.out" 2> "$name.log"; then
        tail -n 20 "$name.log" >&2
        fail "step $name failed, see $name.log"
    fi
    times > times.txt
    local after
    after=$(children_seconds)
    figures+=("$(awk -v name="$name" -v a="$after" -v b="$before" 'BEGIN { printf "cpu_%s_s = %.1f", name, a - b }')")
}

# ngspice exits 0 after many failures, so its log is searched as well.
spice() {
    local deck=$1 output=$2
    rm -f "$output"
    ngspice -b "$deck.sp" > "$deck.spice.log" 2>&1 || { tail -n 20 "$deck.spice.log" >&2; return 1; }
    if grep -E -m 5 '^[[:space:]]*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open|Too (few|many) parameters|failed!' \
        "$deck.spice.log" >&2; then
        return 1
    fi
    [[ -s $output ]] || { echo "$deck: $output not written" >&2; return 1; }
}

# ---------------------------------------------------------------------------
# run folder
# ---------------------------------------------------------------------------
for tool in txgen dac_table clock_schedule clock_table codes lane_check; do
    [[ -x $bin/$tool ]] || fail "$bin/$tool is missing, run make tools first"
done

cd "$run"
cat > .spiceinit <<'EOF'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
EOF

[[ $SIGNOFF_HEADER -ef header.spice ]] || cp "$SIGNOFF_HEADER" header.spice
[[ $SIGNOFF_NETLIST -ef cells.spice ]] || cp "$SIGNOFF_NETLIST" cells.spice
cp "$root/spice/rx_lane.sp" "$root"/benches/lib/{tx,channel,clock_source}.sp .
cp "$root"/benches/lane/{frontend,dac_table,clock_table,lane}.sp .

# ---------------------------------------------------------------------------
# transmitter bits and run lengths
# ---------------------------------------------------------------------------
step txgen "$bin/txgen" --delay-ps "$delay_ps" --preamble "$preamble"
awk -v front="$frontend_tail_ps" -v tail="$lane_tail_ps" '
    $2 == "=" { value[$1] = $3 }
    END {
        if (!("delay_ps" in value) || !("bits" in value) || !("ui_ps" in value)) exit 1
        end = value["delay_ps"] + value["bits"] * value["ui_ps"]
        printf ".param frontend_stop=%.0fp\n.param lane_stop=%.0fp\n", end + front, end + tail
    }' tx.txt > stimulus.spice || fail "tx.txt lacks delay_ps, bits or ui_ps"

# ---------------------------------------------------------------------------
# block runs
# ---------------------------------------------------------------------------
step frontend spice frontend frontend.dat

step dac_table_run spice dac_table dac_table.dat
step dac_table "$bin/dac_table"

step clock_schedule "$bin/clock_schedule" clock_schedule.sp clock_windows.txt "$settle_ps" "$window_ps"
step clock_run spice clock_table clock.dat
step clock_table "$bin/clock_table" --wave clock.dat --schedule clock_windows.txt --out clock_table.txt --vdd "$vdd"

# ---------------------------------------------------------------------------
# codes and the whole lane
# ---------------------------------------------------------------------------
step codes "$bin/codes" --frontend frontend.dat --bits bits.txt --tx tx.txt --dac dac_table.txt \
    --clocks clock_table.txt --out codes.txt --spice codes.sp
step lane spice lane lane.dat
step lane_check "$bin/lane_check" --lane lane.dat --bits bits.txt --tx tx.txt --codes codes.txt --vdd "$vdd"

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' codes.out lane_check.out --no-filename || fail "no figures printed"
printf '%s\n' "${figures[@]}"
