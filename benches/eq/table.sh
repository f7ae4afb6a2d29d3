#!/usr/bin/env bash
# ============================================================================
# table.sh  equalisation study figures as one table per split
# ============================================================================
set -euo pipefail

[[ $# -ge 1 ]] || { echo "usage: table.sh RUN_FOLDER [CORNER...]" >&2; exit 2; }
folder=$1
shift
corners=("${@:-tt ss_hot ff_cold}")
[[ $# -eq 0 ]] && corners=(tt ss_hot ff_cold)

# figure of one split at one corner, from the study's own log
value() {
    local corner=$1 name=$2 log=$folder/spec/eq/$1/command.log
    [[ -s $log ]] || { echo "table: $log missing" >&2; exit 1; }
    awk -v key="$name" '$1 == key && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' "$log" ||
        { echo "table: $name missing at $corner" >&2; exit 1; }
}

splits=$(awk '$1 !~ /^#/ && NF >= 3 { print $1 }' benches/eq/splits.txt)
printf '%-8s %-8s %8s %8s %8s %8s %8s %8s %8s %8s %8s\n' split corner boost_db main_mv h1_mv h1_pct \
    eye_on eye_off hm_on hm_off pattern_on
for split in $splits; do
    for corner in "${corners[@]}"; do
        main_e=$(value "$corner" "${split}_main_even_mv")
        main_o=$(value "$corner" "${split}_main_odd_mv")
        h1_e=$(value "$corner" "${split}_h1_even_mv")
        h1_o=$(value "$corner" "${split}_h1_odd_mv")
        awk -v s="$split" -v c="$corner" -v boost="$(value "$corner" "${split}_boost_db")" \
            -v me="$main_e" -v mo="$main_o" -v he="$h1_e" -v ho="$h1_o" \
            -v on="$(value "$corner" "${split}_stat_eye_mv_tap_on")" \
            -v off="$(value "$corner" "${split}_stat_eye_mv_tap_off")" \
            -v hon="$(value "$corner" "${split}_stat_hmargin_ui_tap_on")" \
            -v hoff="$(value "$corner" "${split}_stat_hmargin_ui_tap_off")" \
            -v pat="$(value "$corner" "${split}_eye_tap_on_mv")" '
            BEGIN {
                main = me < mo ? me : mo
                h1 = he > ho ? he : ho
                ratio = (he / me > ho / mo ? he / me : ho / mo)
                printf "%-8s %-8s %8.2f %8.1f %8.1f %8.1f %8.1f %8.1f %8.3f %8.3f %8.1f\n",
                    s, c, boost, main, h1, 100 * ratio, on, off, hon, hoff, pat
            }'
    done
done
