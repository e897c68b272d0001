#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    levels deck at six corner-temperatures
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"

corners="tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125"
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

# ------------------------------------------------------------------------------
# Netlist and run folders
# ------------------------------------------------------------------------------
mkdir -p run
python3 netlist.py > run/schematic.inc

for corner in $corners; do
    folder=run/$corner
    mkdir -p "$folder"
    rm -f "$folder"/*.log
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    cp run/schematic.inc "$folder/schematic.inc"
    echo ".lib ../../corners.lib $corner" > "$folder/corner.inc"
done

# ------------------------------------------------------------------------------
# Two corners at a time
# ------------------------------------------------------------------------------
# ngspice exits with 0 after a failed measurement or an undefined vector, so
# the log is searched for them and for figures without a value.
run_corner() {
    cd "run/$1"
    if ! ngspice -b ../../levels.sp > levels.log 2>&1; then
        echo "ngspice failed: $1" >&2
        return 1
    fi
    if grep -qE '^Error|failed!|checkvalid|no such vector|[Tt]imestep too small' levels.log ||
       grep -E '^figure ' levels.log | grep -qvE '^figure [^ ]+ [-+]?[0-9.]+([eE][-+]?[0-9]+)?$'; then
        echo "run incomplete: $1, see run/$1/levels.log" >&2
        return 1
    fi
}
export -f run_corner
printf '%s\n' $corners | xargs -P 2 -n 1 bash -c 'run_corner "$0"'

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
python3 compare.py run
