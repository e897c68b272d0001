#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    bias line capacitance of the 400-slice line
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
here=$(pwd)
root=$(cd ../.. && pwd)
jobs=${JOBS:-2}
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

rm -rf run
mkdir -p run
(cd "$root" && signoff sim signoff/zolin.toml bias -j "$jobs" --out "$here/run/sim") > run/sim.txt
grep -E '^row ' run/sim.txt
(cd "$root" && python3 -m zolin.linecap "$here/run/sim" "$here/run/points" --jobs "$jobs") |
    tee run/linecap.txt
