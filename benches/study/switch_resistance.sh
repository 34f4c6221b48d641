#!/usr/bin/env bash
# Runs switch_resistance.sp for every corner and unit option and prints the tables
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
deck=$here/switch_resistance.sp
run=${RUN_DIR:-$repo/build/study/swres}
jobs=${JOBS:-4}
export OMP_NUM_THREADS=1

# name, model section, passive corner, supply, temperature
corners="ss_125:ss:typical:1.62:125 ss_m40:ss:typical:1.62:-40 tt:tt:typical:1.8:27 ss_hot:ss:high:1.62:125 ff_cold:ff:low:1.98:-40"

# name, NMOS finger width and count, PMOS finger width and count
units="chosen:0.84:2:1.68:2 single:1.68:1:3.36:1 n1x158:1.58:1:1.68:2 n2x158:1.58:2:1.68:2 minimum:0.42:1:0.84:1"

# Writes the corner's model lines the way signoff builds them, from the
# process section of sky130.lib.spice with the passive corner swapped in.
write_models() {
    local section=$1 passive=$2 out=$3
    local combined=$PDK_ROOT/sky130A/libs.tech/combined
    local edits=(-e "s#^\.include #.include $combined/#")
    if [ "$passive" != typical ]; then
        edits+=(-e "s/res_nom/res_$passive/" -e "s/cap_nom/cap_$passive/"
            -e "s/res_typical__cap_typical/res_${passive}__cap_$passive/")
    fi
    awk -v section="$section" '$1 == ".lib" && $2 == section { inside = 1; next }
        $1 == ".endl" && inside { exit } inside' "$combined/sky130.lib.spice" \
        | sed "${edits[@]}" > "$out"

    # stop if the kit's section no longer has the lines we swap
    local name=$passive
    [ "$passive" = typical ] && name=nom
    local rescap=res_${passive}__cap_$passive
    for line in "parameters_fet_$section.spice" "parameters_res_$name.spice" \
        "parameters_cap_$name.spice" "rescap/$rescap.spice" "rescap/${rescap}__lin.spice"; do
        if ! grep -qF -- "$line" "$out"; then
            echo "no '$line' in $out" >&2
            exit 1
        fi
    done
    awk '$1 == ".include" { print $2 }' "$out" | while read -r path; do
        if [ ! -f "$path" ]; then
            echo "$out includes $path, which does not exist" >&2
            exit 1
        fi
    done
}

# Drops a finger's instance line and its continuation lines.
drop_finger() {
    awk -v name="$1" '$1 == name { skip = 1; next } skip && /^\+/ { next } { skip = 0; print }'
}

run_case() {
    local dir=$1
    if ! (cd "$dir" && ngspice -b switch_resistance.sp > ngspice.log 2>&1); then
        echo "ngspice failed in $dir" >&2
        return 1
    fi
    if grep -qE 'Error|Warning from checkvalid' "$dir/ngspice.log"; then
        echo "ngspice reported an error in $dir/ngspice.log" >&2
        return 1
    fi
}
export -f run_case

figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$run/$1/ngspice.log" \
        || { echo "no $2 in $run/$1/ngspice.log" >&2; exit 1; }
}

start=$SECONDS
mkdir -p "$run"

# one folder per corner and unit
cases=()
for corner in $corners; do
    IFS=: read -r name section passive vdd temp <<< "$corner"
    for unit in $units; do
        IFS=: read -r label wn nn wp np <<< "$unit"
        dir=$run/${name}_$label
        mkdir -p "$dir"
        write_models "$section" "$passive" "$dir/models.spice"
        sed -e "s#^\.lib .*sky130\.lib\.spice tt\$#.include models.spice#" \
            -e "s/^\.temp 27\$/.temp $temp/" \
            -e "s/^\.param vdd=1\.8\$/.param vdd=$vdd/" \
            -e "s/^\.param wn=0\.84 nn=2 wp=1\.68 np=2\$/.param wn=$wn nn=$nn wp=$wp np=$np/" \
            "$deck" > "$dir/switch_resistance.sp"
        unused=()
        if [ "$nn" = 1 ]; then unused+=(xmn2); fi
        if [ "$np" = 1 ]; then unused+=(xmp2); fi
        for finger in "${unused[@]}"; do
            drop_finger "$finger" < "$dir/switch_resistance.sp" > "$dir/deck.tmp"
            mv "$dir/deck.tmp" "$dir/switch_resistance.sp"
        done

        # stop if the deck lines that sed rewrites have changed
        for line in ".include models.spice" ".temp $temp" ".param vdd=$vdd" \
            ".param wn=$wn nn=$nn wp=$wp np=$np"; do
            if ! grep -qxF -- "$line" "$dir/switch_resistance.sp"; then
                echo "could not set '$line' in $dir/switch_resistance.sp" >&2
                exit 1
            fi
        done
        fingers=$(grep -cE '^xm[np][12] ' "$dir/switch_resistance.sp")
        if [ "$fingers" -ne $((nn + np)) ]; then
            echo "$dir/switch_resistance.sp has $fingers pass fingers, expected $((nn + np))" >&2
            exit 1
        fi
        cases+=("$dir")
    done
done

printf '%s\n' "${cases[@]}" | xargs -P "$jobs" -L 1 bash -c 'run_case "$@"' _

# on-resistance and x2 load
printf '%-8s %-8s %-15s %9s %9s %9s %6s %6s %9s %6s %8s\n' \
    corner unit "N/P (um)" rmid_n_k rmid_p_k rmid_k vth_n vth_p rmax_k v_rmax coff_ff
for corner in $corners; do
    IFS=: read -r name _ <<< "$corner"
    for unit in $units; do
        IFS=: read -r label wn nn wp np <<< "$unit"
        case=${name}_$label
        rn=$(figure "$case" r_mid_n); rp=$(figure "$case" r_mid_p); r=$(figure "$case" r_mid)
        vn=$(figure "$case" vth_n); vp=$(figure "$case" vth_p)
        rmax=$(figure "$case" r_max); vmax=$(figure "$case" v_r_max); coff=$(figure "$case" c_off_x2)
        awk -v c="$name" -v u="$label" -v g="${nn}x$wn/${np}x$wp" -v rn="$rn" -v rp="$rp" -v r="$r" \
            -v vn="$vn" -v vp="$vp" -v rm="$rmax" -v vm="$vmax" -v co="$coff" \
            'BEGIN { printf "%-8s %-8s %-15s %9.1f %9.1f %9.1f %6.3f %6.3f %9.1f %6.3f %8.2f\n",
                     c, u, g, rn / 1e3, rp / 1e3, r / 1e3, vn, vp, rm / 1e3, vm, co * 1e15 }'
    done
done

# charge into x2 and the excursion of b while y slews
echo
printf '%-8s %-8s %8s %7s %7s %7s %7s\n' corner unit cmim_ff q_rise q_fall b_up_v b_dn_v
for corner in $corners; do
    IFS=: read -r name _ <<< "$corner"
    for unit in $units; do
        IFS=: read -r label _ <<< "$unit"
        case=${name}_$label
        cmim=$(figure "$case" c_mim)
        qr=$(figure "$case" q_rise_frac); qf=$(figure "$case" q_fall_frac)
        br=$(figure "$case" b_rise_excursion); bf=$(figure "$case" b_fall_excursion)
        awk -v c="$name" -v u="$label" -v cm="$cmim" -v qr="$qr" -v qf="$qf" -v br="$br" -v bf="$bf" \
            'BEGIN { printf "%-8s %-8s %8.3f %7.4f %7.4f %7.3f %7.3f\n", c, u, cm * 1e15, qr, qf, br, bf }'
    done
done

# weak-inversion estimate U_T/(I_n + I_p), from the currents at 0.15 V and
# from those extrapolated to zero drain-source voltage, over the simulated value
echo
printf '%-8s %-8s %9s %9s %9s %9s %8s %6s %8s %6s\n' \
    corner unit in15_na ip15_na in30_na ip30_na rhand_k ratio rzero_k ratio
for corner in $corners; do
    IFS=: read -r name _ _ _ temp <<< "$corner"
    for unit in $units; do
        IFS=: read -r label _ <<< "$unit"
        case=${name}_$label
        in15=$(figure "$case" isat_n); ip15=$(figure "$case" isat_p)
        in30=$(figure "$case" isat30_n); ip30=$(figure "$case" isat30_p)
        r=$(figure "$case" r_mid)
        awk -v c="$name" -v u="$label" -v n1="$in15" -v p1="$ip15" -v n2="$in30" -v p2="$ip30" \
            -v r="$r" -v t="$temp" \
            'BEGIN { ut = 1.380649e-23 * (t + 273.15) / 1.602176634e-19
                     rh = ut / (n1 + p1)
                     rz = ut / (n1 * n1 / n2 + p1 * p1 / p2)
                     printf "%-8s %-8s %9.1f %9.1f %9.1f %9.1f %8.1f %6.3f %8.1f %6.3f\n",
                     c, u, n1 * 1e9, p1 * 1e9, n2 * 1e9, p2 * 1e9, rh / 1e3, rh / r, rz / 1e3, rz / r }'
    done
done

echo
echo "elapsed = $((SECONDS - start)) s"
