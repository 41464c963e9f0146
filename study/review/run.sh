#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/study/review
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
jobs=${JOBS:-4}

decks=(segbias_tt segbias_ss segbias_ff segbias_mc_a_tt segbias_mc_b_tt segbias_mc_a_ff segbias_mc_b_ff
       gatecharge_tt gatecharge_ss gatecharge_ff)

run_one() {
    local name=$1 dir=$out/$1
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
    cp "$here/$name.sp" "$dir/"
    (cd "$dir" && ngspice -b "$name.sp" > ngspice.log 2>&1) || { echo "$name failed, see $dir/ngspice.log" >&2; return 1; }
}
export -f run_one
export here out

printf '%s\n' "${decks[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one {}'

for name in "${decks[@]}"; do
    grep -E '^[a-z_]+\.[a-z0-9_]+ = ' "$out/$name/ngspice.log"
done
