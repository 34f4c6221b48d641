#!/usr/bin/env bash
# Stopped clock with VDDA ripple at every corner, clock level and bank code
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
cells=$(cd "${CELLS:-$repo/cells}" && pwd)
run=${RUN_DIR:-$repo/build/study/stopripple}
jobs=${JOBS:-4}
export OMP_NUM_THREADS=1
mkdir -p "$run"

# name, model section, supply, temperature, resistor scale, capacitor scale
corners=(
    "tt tt 1.8 27 1 1"
    "ss_hot ss 1.62 125 1.2 1.115"
    "ff_cold ff 1.98 -40 0.85 0.89"
)

cases=()
for corner in "${corners[@]}"; do
    read -r name section supply temp rscale cscale <<<"$corner"
    for clock in low high; do
        clkhigh=0
        [ "$clock" = high ] && clkhigh=1
        for code in 000 111; do
            bank=0
            [ "$code" = 111 ] && bank=7
            tag=${name}_${clock}_${code}
            sed -e "s#^\(\.lib .*sky130\.lib\.spice\) tt\$#\1 $section#" \
                -e "s#^\.temp 27\$#.temp $temp#" \
                -e "s#^\.param vsup=1\.8 rscale=1 cscale=1\$#.param vsup=$supply rscale=$rscale cscale=$cscale#" \
                -e "s#^\.param clkhigh=0 bank=0\$#.param clkhigh=$clkhigh bank=$bank#" \
                -e "s#\.\./\.\./cells#$cells#" \
                "$here/stopped_ripple.sp" >"$run/$tag.sp"

            # stop if the deck lines that sed rewrites have changed
            for line in "sky130.lib.spice $section" ".temp $temp" \
                "vsup=$supply rscale=$rscale cscale=$cscale" "clkhigh=$clkhigh bank=$bank"; do
                if ! grep -qF -- "$line" "$run/$tag.sp"; then
                    echo "could not set '$line' in $run/$tag.sp" >&2
                    exit 1
                fi
            done
            cases+=("$tag $name $clock $code")
        done
    done
done

# one single-threaded ngspice per case, JOBS at a time
run_case() {
    if ! (cd "$1" && ngspice -b "$2.sp" >"$2.log" 2>&1); then
        echo "ngspice failed on $1/$2.sp" >&2
        return 1
    fi
}
export -f run_case
for entry in "${cases[@]}"; do
    read -r tag _ <<<"$entry"
    echo "$run $tag"
done | xargs -P "$jobs" -L 1 bash -c 'run_case "$@"' _

figure() {
    local value
    value=$(sed -n "s/^$1 = \(.*\)\$/\1/p" "$run/$2.log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "missing $1 in $run/$2.log" >&2
        exit 1
    fi
    echo "$value"
}

rule="======= ===== ==== ======== ============== ============ ========= ================ ========="
echo "$rule"
printf "%-7s %-5s %-4s %-8s %-14s %-12s %-9s %-16s %-9s\n" \
    corner clock code "y DC" "clk_out DC" "VDD current" "y p-p" "clk_out p-p" crossings
printf "%-7s %-5s %-4s %-8s %-14s %-12s %-9s %-16s %-9s\n" \
    "" "" "" "(V)" "(V)" "(uA)" "(mV)" "(V)" ""
echo "$rule"
for entry in "${cases[@]}"; do
    read -r tag name clock code <<<"$entry"
    y_dc=$(figure y_dc "$tag")
    out_dc=$(figure out_dc "$tag")
    idd_dc=$(figure idd_dc "$tag")
    y_pp=$(figure y_pp "$tag")
    out_pp=$(figure out_pp "$tag")
    out_cross=$(figure out_cross "$tag")
    awk -v name="$name" -v clock="$clock" -v code="$code" -v y_dc="$y_dc" -v out_dc="$out_dc" \
        -v idd_dc="$idd_dc" -v y_pp="$y_pp" -v out_pp="$out_pp" -v out_cross="$out_cross" \
        'BEGIN { printf "%-7s %-5s %-4s %-8.3f %-14.3f %-12.1f %-9.1f %-16.3f %-9d\n", \
            name, clock, code, y_dc, out_dc, idd_dc*1e6, y_pp*1e3, out_pp, out_cross }'
done
echo "$rule"
