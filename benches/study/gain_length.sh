#!/usr/bin/env bash
# Runs gain_length.sp at every corner and length, then the tt mismatch seeds, and prints the tables
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
deck=$here/gain_length.sp
run=${RUN_DIR:-$repo/build/study/gainlen}
lengths=${LENGTHS:-"0.15 0.18 0.25 0.35"}
seeds=40
jobs=${JOBS:-4}
export OMP_NUM_THREADS=1

# name, model section, supply, temperature
corners="tt:tt:1.8:27 ss_hot:ss:1.62:125 ff_cold:ff:1.98:-40"

run_case() {
    local name=$1 section=$2 vdd=$3 temp=$4 len=$5 seeds=$6 drain=$7 source=$8
    local dir=$RUN/$name
    mkdir -p "$dir"
    sed -e "s/^\(\.lib .*sky130\.lib\.spice\) tt$/\1 $section/" \
        -e "s/^\.param vdd=.*/.param vdd=$vdd/" \
        -e "s/^\.param len=.*/.param len=$len/" \
        -e "s/^\.param drain_length=.*/.param drain_length=$drain source_length=$source/" \
        -e "s/^\.temp .*/.temp $temp/" "$DECK" > "$dir/gain_length.sp"
    local define=()
    [ "$seeds" -gt 0 ] && define=(-D "seeds=$seeds")
    if ! (cd "$dir" && ngspice -b "${define[@]}" gain_length.sp > ngspice.log 2>&1); then
        echo "ngspice failed in $dir" >&2
        return 1
    fi
}
export -f run_case
export RUN=$run DECK=$deck

figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$run/$1/ngspice.log" \
        || { echo "no $2 in $run/$1/ngspice.log" >&2; exit 1; }
}

# Drain and source diffusion lengths of the gain_inverter leaf as leaf.tcl
# draws it at each length (snapped to its grid), read the way junctions.tcl
# reads them. The drain contact sits on the next 0.46 um column after the
# gate, so the drain diffusion jumps with the length rather than growing.
declare -A drain_length source_length
while read -r len drain source; do
    drain_length[$len]=$drain
    source_length[$len]=$source
done < <(tclsh <(cat <<'TCL'
namespace eval leaf {}
source [file join [lindex $argv 0] layout leaf junctions.tcl]
foreach length [lrange $argv 1 end] {
    set geometry [leaf::inverter -name gain_inverter -wn 1.0 -wp 2.0 -l [leaf::snap $length]]
    set nmos [lindex [leaf::junctions::drawn $geometry] 0]
    set width [dict get $nmos w]
    set nets [dict get $nmos nets]
    puts [format "%s %.4f %.4f" $length [expr {[lindex [dict get $nets Y] 0] / $width}] \
        [expr {[lindex [dict get $nets VSS] 0] / $width}]]
}
TCL
) "$repo" $lengths)
for len in $lengths; do
    if [ -z "${drain_length[$len]:-}" ]; then
        echo "no drawn diffusion lengths for L = $len um" >&2
        exit 1
    fi
done

start=$SECONDS
mkdir -p "$run"

# one line per run, corners first, then the mismatch runs
{
    for corner in $corners; do
        IFS=: read -r name section vdd temp <<< "$corner"
        for len in $lengths; do
            echo "${name}_$len $section $vdd $temp $len 0 ${drain_length[$len]} ${source_length[$len]}"
        done
    done
    for len in $lengths; do
        echo "mm_$len tt_mm 1.8 27 $len $seeds ${drain_length[$len]} ${source_length[$len]}"
    done
} | xargs -P "$jobs" -L 1 bash -c 'run_case "$@"' _

printf '%5s %9s %10s\n' L drain_um source_um
for len in $lengths; do
    printf '%5s %9s %10s\n' "$len" "${drain_length[$len]}" "${source_length[$len]}"
done

echo
printf '%-8s %5s %7s %6s %6s %6s %7s %7s %7s %6s %6s %7s\n' \
    corner L vm_v vm_frac av av_op tpd_ps req_kohm step_rel cg_ff cgd_ff itrip_ua
for corner in $corners; do
    IFS=: read -r name section vdd temp <<< "$corner"
    base=""
    for len in $lengths; do
        case=${name}_$len
        vm=$(figure "$case" vm); frac=$(figure "$case" vm_frac)
        av=$(figure "$case" av); avop=$(figure "$case" av_op)
        tpd=$(figure "$case" tpd); req=$(figure "$case" req)
        cg=$(figure "$case" cg); cgd=$(figure "$case" cgd); itrip=$(figure "$case" itrip)

        # Req times the bank seen from y, relative to the first length
        step=$(awk -v r="$req" -v a="$av" 'BEGIN { print r * (1 + 1 / a) }')
        [ -z "$base" ] && base=$step
        awk -v c="$name" -v l="$len" -v vm="$vm" -v f="$frac" -v av="$av" -v ao="$avop" \
            -v t="$tpd" -v r="$req" -v s="$step" -v b="$base" -v cg="$cg" -v cd="$cgd" -v i="$itrip" \
            'BEGIN { printf "%-8s %5s %7.3f %6.3f %6.2f %6.2f %7.1f %7.2f %7.3f %6.2f %6.2f %7.1f\n",
                     c, l, vm, f, av, ao, t * 1e12, r / 1e3, s / b, cg * 1e15, cd * 1e15, i * 1e6 }'
    done
done

echo
printf '%-8s %5s %6s %10s %11s %10s %13s\n' corner L seeds vm_mean_v vm_sigma_mv tpd_mean_ps tpd_sigma_pct
for len in $lengths; do
    count=$(figure "mm_$len" count)
    mean=$(figure "mm_$len" vm_mean); sigma=$(figure "mm_$len" vm_sigma)
    tmean=$(figure "mm_$len" tpd_mean); tsigma=$(figure "mm_$len" tpd_sigma_pct)
    awk -v l="$len" -v n="$count" -v m="$mean" -v s="$sigma" -v tm="$tmean" -v ts="$tsigma" \
        'BEGIN { printf "%-8s %5s %6d %10.4f %11.2f %10.1f %13.2f\n", "tt_mm", l, n, m, s * 1e3, tm * 1e12, ts }'
done

echo
echo "elapsed = $((SECONDS - start)) s"
