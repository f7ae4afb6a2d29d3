#!/usr/bin/env bash
# ============================================================================
# crossed.sh  block benches at the crossings of the specified ranges
# ============================================================================
set -uo pipefail

config=signoff/meander_eye.toml
out=build/crossed
candidates=(ctle pi slicer dac clocks)

# ---------------------------------------------------------------------------
# benches present in the project's configuration
# ---------------------------------------------------------------------------
benches=()
for bench in "${candidates[@]}"; do
    grep -Eq "^name = \"$bench\"" "$config" && benches+=("$bench")
done
(( ${#benches[@]} > 0 )) || { echo "crossed: no bench of ${candidates[*]} in $config" >&2; exit 1; }

rm -rf "$out"
mkdir -p "$out"
cat "$config" benches/crossed/corners.toml > "$out/crossed.toml"

# ---------------------------------------------------------------------------
# crossings
# ---------------------------------------------------------------------------
# ss at 1.71 V and -40 C, and ff at 1.71 V and 105 C, are the locked corners
# with their temperature or supply moved by the at key. Passives against
# transistors need corners of their own, appended to a copy of the project's
# configuration.
# Rows with mismatch samples take three, which keeps each crossing to one short
# run of the bench; the others run without samples.
samples() {
    case $1 in
        slicer | clocks) echo 3 ;;
        *) echo 0 ;;
    esac
}

run() {
    local label=$1 bench=$2
    shift 2
    local log=$out/$label.$bench.log
    signoff sim "$@" "$bench" --samples "$(samples "$bench")" -j 1 --out "$out/$label.$bench" > "$log" 2>&1 || echo "$label $bench: signoff exited with an error, see $log"
    grep -E '^row ' "$log" | sed "s/^/$label $bench: /"
    grep -Eq '^row ' "$log" || { echo "$label $bench: no row judged, see $log"; tail -n 3 "$log"; }
}

for bench in "${benches[@]}"; do
    run ss_cold "$bench" "$config" --corner ss_hot --at temp=-40
    run ff_hot_low "$bench" "$config" --corner ff_cold --at vdd=1.71 --at temp=105
    run ss_rc_low "$bench" "$out/crossed.toml" --corner ss_rc_low
    run ff_rc_high "$bench" "$out/crossed.toml" --corner ff_rc_high
done | tee "$out/rows.txt"

# The pipeline above runs in a subshell, so failures are read back from the
# table: a missed row, an error or a run that judged nothing fails the target.
! grep -Eq 'missed|not measured|no row judged|exited|ERROR' "$out/rows.txt"
