#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    bias decks at six corner-temperatures
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"

variant=${1:-}
deck=${2:-}
usage() { echo "usage: run.sh former|rppd_tail|no_start_up|boost op|start|start400|over" >&2; exit 2; }
case "$variant" in former|rppd_tail|no_start_up|boost) ;; *) usage ;; esac
case "$deck"    in op|start|start400|over) ;;            *) usage ;; esac

corners="tt_27 tt_m40 tt_125 ss_m40 ss_27 ss_125"
runs=run/$variant/$deck
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

# ------------------------------------------------------------------------------
# Netlist and run folders
# ------------------------------------------------------------------------------
mkdir -p "$runs"
python3 netlist.py "$variant" > "$runs/bias.inc"

for corner in $corners; do
    folder=$runs/$corner
    mkdir -p "$folder"
    rm -f "$folder"/*.log
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    cp "$runs/bias.inc" "$folder/bias.inc"
    echo ".lib ../../../../corners.lib $corner" > "$folder/corner.inc"
done

# ------------------------------------------------------------------------------
# Two corners at a time
# ------------------------------------------------------------------------------
# ngspice exits with 0 after a failed measurement or an undefined vector, so
# the log is searched for them and for figures without a value.
run_corner() {
    cd "$1/$2"
    log=$3.log
    if ! ngspice -b "../../../../$3.sp" > "$log" 2>&1; then
        echo "ngspice failed: $1 $2" >&2
        return 1
    fi
    if grep -qE '^Error|failed!|checkvalid' "$log" ||
       grep -E '^figure ' "$log" | grep -qvE '^figure [^ ]+ [-+]?[0-9.]+([eE][-+]?[0-9]+)?$'; then
        echo "run incomplete: $1 $2, see $1/$2/$log" >&2
        return 1
    fi
}
export -f run_corner
status=0
printf '%s\n' $corners | xargs -P 2 -n 1 bash -c 'run_corner "$0" "$2" "$1"' "$runs" "$deck" ||
    status=1

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
echo "variant $variant, deck $deck.sp"
for corner in $corners; do
    log=$runs/$corner/$deck.log
    [ -f "$log" ] && sed -n "s/^figure /$corner /p" "$log"
done | awk -v corners="$corners" '
    {
        if (!($2 in seen)) { seen[$2] = 1; order[++count] = $2 }
        value[$1, $2] = $3
    }
    END {
        columns = split(corners, corner, " ")
        printf "%-28s", "figure"
        for (c = 1; c <= columns; c++) printf " %11s", corner[c]
        printf "\n"
        for (n = 1; n <= count; n++) {
            printf "%-28s", order[n]
            for (c = 1; c <= columns; c++) {
                if ((corner[c], order[n]) in value)
                    printf " %11.5g", value[corner[c], order[n]]
                else
                    printf " %11s", "-"
            }
            printf "\n"
        }
    }'
exit $status
