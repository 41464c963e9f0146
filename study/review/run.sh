#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/study/review
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
jobs=${JOBS:-4}

# RUNS
# Each column fills @COLUMN@ in the run's template; a dash marks a column the template does not use.
columns=(name          template   prefix     corner temperature vin  vgon  gate_start replica_width mirror seed)
runs=(
    "segbias_tt       segbias    segbias_tt tt     27          1.2  -     0.4        -             -      -"
    "segbias_ss       segbias    segbias_ss ss     125         1.08 -     0.4        -             -      -"
    "segbias_ff       segbias    segbias_ff ff     -40         1.32 -     0.4        -             -      -"
    "segbias_mc_a_tt  segbias_mc mc_a_tt    tt     27          1.2  -     0.4        0.27u         1      1000"
    "segbias_mc_b_tt  segbias_mc mc_b_tt    tt     27          1.2  -     0.4        2u            7.5    2000"
    "segbias_mc_a_ff  segbias_mc mc_a_ff    ff     -40         1.32 -     0.6        0.27u         1      3000"
    "segbias_mc_b_ff  segbias_mc mc_b_ff    ff     -40         1.32 -     0.6        2u            7.5    4000"
    "gatecharge_tt    gatecharge charge_tt  tt     27          1.2  0.415 -          -             -      -"
    "gatecharge_ss    gatecharge charge_ss  ss     125         1.08 0.157 -          -             -      -"
    "gatecharge_ff    gatecharge charge_ff  ff     -40         1.32 0.613 -          -             -      -"
)

# DECKS
names=()
for run in "${runs[@]}"; do
    read -r "${columns[@]}" <<< "$run"
    names+=("$name")
    dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$dir/"
    edits=()
    for column in "${columns[@]}"; do
        [[ ${!column} == - ]] || edits+=(-e "s/@${column^^}@/${!column}/g")
    done
    sed "${edits[@]}" "$here/$template.sp" > "$dir/$name.sp"
    if missing=$(grep -o '@[A-Z_]*@' "$dir/$name.sp" | sort -u); then
        echo "$name has no value for" $missing >&2
        exit 1
    fi
done

# SIMULATIONS
run_one() {
    local name=$1 dir=$out/$1
    (cd "$dir" && ngspice -b "$name.sp" > ngspice.log 2>&1) || { echo "$name failed, see $dir/ngspice.log" >&2; return 1; }
}
export -f run_one
export out

printf '%s\n' "${names[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one {}'

for name in "${names[@]}"; do
    grep -E '^[a-z_]+\.[a-z0-9_]+ = ' "$out/$name/ngspice.log"
done
