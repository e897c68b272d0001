#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    bias start-up candidates and the cases of the drawn slice
# ------------------------------------------------------------------------------
# run.sh VARIANT [mismatch]
#                  the bias bench on the schematic, with the csl_bias_ref of
#                  study/bias/netlist.py VARIANT in a scratch copy of the
#                  tree, and with mismatch the starts on 30 samples
# run.sh cases     the bias bench on the extracted cells, then the paused
#                  ramps and the mismatch starts of cases.py
# JOBS ngspice runs share the cores, one thread each.
set -euo pipefail
cd "$(dirname "$0")"
here=$(pwd)
root=$(cd ../.. && pwd)
jobs=${JOBS:-2}
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

variant=${1:-}
if [ -z "$variant" ]; then
    echo "usage: run.sh VARIANT|cases" >&2
    exit 2
fi

# ------------------------------------------------------------------------------
# Cases on the extracted cells
# ------------------------------------------------------------------------------
if [ "$variant" = cases ]; then
    mkdir -p run/cases
    (cd "$root" && signoff sim signoff/zolin.toml bias -j "$jobs" \
         --out "$here/run/cases/sim") > run/cases/sim.txt
    grep -E '^(bias|row) ' run/cases/sim.txt
    python3 cases.py run/cases/sim run/cases --jobs "$jobs" | tee run/cases/cases.txt
    exit 0
fi

# ------------------------------------------------------------------------------
# One candidate on the schematic
# ------------------------------------------------------------------------------
python3 ../bias/netlist.py "$variant" > /dev/null
tree=run/$variant/tree
rm -rf "$tree"
mkdir -p "$tree"
cp -r "$root/benches" "$root/cdl" "$root/signoff" "$root/zolin" "$tree/"
python3 ../bias/netlist.py "$variant" > "$tree/cdl/csl_bias_ref.cdl"
(cd "$tree" && signoff sim signoff/zolin.toml bias --schematic -j "$jobs" \
     --out "$here/run/$variant/sim") > "run/$variant/sim.txt" || true
if ! grep -q '^row bias_start_block' "run/$variant/sim.txt"; then
    echo "run.sh: signoff sim of $variant gave no start-up row, see run/$variant/sim.txt" >&2
    exit 1
fi
echo "variant $variant"
grep -E '^(bias|row) ' "run/$variant/sim.txt"
python3 cases.py "run/$variant/sim" "run/$variant" --only lines
if [ "${2:-}" = mismatch ]; then
    python3 cases.py "run/$variant/sim" "run/$variant" --jobs "$jobs" \
        --only mismatch
fi
