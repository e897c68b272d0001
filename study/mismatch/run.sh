#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    candidate sizes of M_L and M_D under mismatch
# ------------------------------------------------------------------------------
# signoff sim writes the decks and the extracted cells of the levels bench
# (nominal and 30 mismatch samples), the spike bench and the static bench;
# trial.py then runs them again with each candidate's devices in place of
# the drawn ones. JOBS runs share the cores, one ngspice thread each.
set -euo pipefail
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)
here=$(pwd)
jobs=${JOBS:-2}

export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} OMP_NUM_THREADS=1

mkdir -p run
for bench in levels spike static; do
    samples=""
    [ "$bench" = levels ] && samples="--samples 30"
    (cd "$root" && signoff sim signoff/zolin.toml "$bench" $samples -j "$jobs" \
         --out "$here/run/sim/$bench") > "run/sim_$bench.txt"
done
python3 trial.py run/sim run/trial --jobs "$jobs" | tee run/trial.txt
