#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    spike bench, C_EQ deck and hand comparison
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)

corners="tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125"
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

# ------------------------------------------------------------------------------
# Spike bench on the extracted cells, two runs at a time
# ------------------------------------------------------------------------------
mkdir -p run
(cd "$root" && signoff sim signoff/zolin.toml spike -j 2 --out "$root/study/spike/run/signoff") |
    tee run/signoff.log

# ------------------------------------------------------------------------------
# Run folders with the bench's own cells
# ------------------------------------------------------------------------------
for corner in $corners; do
    process=${corner%%_*}
    temperature=${corner#*_}
    point=run/signoff/spec/spike/${process}_temp_${temperature/m/-}
    folder=run/$corner
    mkdir -p "$folder"
    rm -f "$folder"/*.log
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
    cp "$point/cells.spice" "$folder/cells.spice"
    echo ".lib ../../corners.lib $corner" > "$folder/corner.inc"
done

# ------------------------------------------------------------------------------
# C_EQ deck, two corners at a time
# ------------------------------------------------------------------------------
# ngspice exits with 0 after an undefined vector, so the log is searched too.
run_corner() {
    cd "run/$1"
    if ! ngspice -b ../../ceq.sp > ceq.log 2>&1; then
        echo "ngspice failed: $1" >&2
        return 1
    fi
    if grep -qE '^Error|failed!|no such vector|[Tt]imestep too small' ceq.log; then
        echo "run incomplete: $1, see run/$1/ceq.log" >&2
        return 1
    fi
}
export -f run_corner
printf '%s\n' $corners | xargs -P 2 -n 1 bash -c 'run_corner "$0"'

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
python3 hand.py run
