#!/usr/bin/env bash
# ============================================================================
# study.sh  front-end di-bit runs and eyes for each CTLE split
# ============================================================================
set -euo pipefail

root=$PWD
bin=$root/build/bin
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
splits=${EQ_SPLITS:-$root/benches/eq/splits.txt}

delay_ps=1000
preamble=80
tail_ps=14000

fail() {
    echo "eq study: $*" >&2
    exit 1
}

# ngspice exits 0 after many failures, so its log is searched as well.
spice() {
    local deck=$1 output=$2
    rm -f "$output"
    ngspice -b "$deck" > "${deck%.sp}.spice.log" 2>&1 || { tail -n 20 "${deck%.sp}.spice.log" >&2; return 1; }
    if grep -E -m 5 '^[[:space:]]*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line|^Undefined parameter|Unable to open|Too (few|many) parameters|failed!|can.t parse' \
        "${deck%.sp}.spice.log" >&2; then
        return 1
    fi
    [[ -s $output ]] || { echo "$deck: $output not written" >&2; return 1; }
}

for tool in txgen eq_eye model_dibit stat_eye; do
    [[ -x $bin/$tool ]] || fail "$bin/$tool is missing, run make tools first"
done
[[ -s $splits ]] || fail "$splits is missing"

cd "$run"
cat > .spiceinit <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
INIT
[[ $SIGNOFF_HEADER -ef header.spice ]] || cp "$SIGNOFF_HEADER" header.spice
cp "$root/benches/lib/channel.sp" "$root/benches/eq/frontend.sp" .

# ---------------------------------------------------------------------------
# transmitter as inline PWL
# ---------------------------------------------------------------------------
"$bin/txgen" --delay-ps "$delay_ps" --preamble "$preamble" > txgen.out || fail "txgen failed"
awk -v tail="$tail_ps" '$2 == "=" { value[$1] = $3 }
    END {
        if (!("delay_ps" in value) || !("bits" in value) || !("ui_ps" in value)) exit 1
        printf ".param frontend_stop=%.0fp\n", value["delay_ps"] + value["bits"] * value["ui_ps"] + tail
    }' tx.txt > stimulus.spice || fail "tx.txt lacks delay_ps, bits or ui_ps"
{
    for side in p n; do
        phase=0
        [[ $side == n ]] && phase=180
        echo "vtx_$side tx_source_$side 0 ac 0.5 $phase pwl("
        awk 'NF == 2 { printf "+ %s %s\n", $1, $2 }' "tx_$side.pwl"
        echo "+ )"
    done
} > tx_inline.sp

# ---------------------------------------------------------------------------
# splits
# ---------------------------------------------------------------------------
count=0
while read -r name rs_l cs_side rs_w; do
    [[ -z $name || $name == \#* ]] && continue
    count=$((count + 1))
    mkdir -p "$name"
    cp header.spice channel.sp tx_inline.sp stimulus.spice frontend.sp .spiceinit "$name/"
    awk -v l="$rs_l" -v side="$cs_side" -v w="${rs_w:-2.85}" '
        /^\.subckt ctle / { inside = 1 }
        inside && $1 == "xdegen_r" { sub(/ w=[0-9.]+ l=[0-9.]+/, " w=" w " l=" l); seen_r = 1 }
        inside && $1 == "xdegen_c" { sub(/ w=[0-9.]+ l=[0-9.]+/, " w=" side " l=" side); seen_c = 1 }
        /^\.ends ctle/ { inside = 0 }
        { print }
        END { if (!seen_r || !seen_c) exit 1 }' "$SIGNOFF_NETLIST" > "$name/cells.spice" ||
        fail "$name: degeneration devices not found in the netlist"
    (cd "$name" && spice frontend.sp frontend.dat) || fail "$name: front-end run failed"
    "$bin/eq_eye" --frontend "$name/frontend.dat" --bits bits.txt --tx tx.txt > "$name/eq_eye.out" ||
        fail "$name: eq_eye failed"
    "$bin/model_dibit" --frontend "$name/frontend.dat" --bits bits.txt --tx tx.txt --out "$name/dibit.txt" \
        > "$name/model_dibit.out" || fail "$name: model_dibit failed"
    "$bin/stat_eye" --dibit "$name/dibit.txt" > "$name/stat_eye.out" || fail "$name: stat_eye failed"
    awk -v name="$name" '$1 ~ /^(dc_gain_db|boost_db)$/ && $2 == "=" { printf "%s_%s = %s\n", name, $1, $3 }' \
        "$name/frontend.spice.log"
    awk -v name="$name" '$2 == "=" { printf "%s_%s = %s\n", name, $1, $3 }' "$name/eq_eye.out"
    awk -v name="$name" '$2 == "=" && $1 ~ /tap_o|^h1_mv/ { printf "%s_stat_%s = %s\n", name, $1, $3 }' "$name/stat_eye.out"
done < "$splits"
(( count > 0 )) || fail "no split in $splits"
