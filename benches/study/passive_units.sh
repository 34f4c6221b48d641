#!/usr/bin/env bash
# Feedback resistor segment and MIM unit at the three corners, from the kit models or the extracted cells
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
here=$(cd "$(dirname "$0")" && pwd)
repo=$(cd "$here/../.." && pwd)
mode=${1:-model}
run=${RUN_DIR:-$repo/build/study/passive}
netlists=${NETLISTS:-$repo/build/signoff/phase_shifter/netlists}
kit=$PDK_ROOT/sky130A/libs.tech/combined
seglen=${SEGLEN:-5}
capw=${CAPW:-2}
capl=${CAPL:-2}
export OMP_NUM_THREADS=1

case $mode in
    model) deck=$here/passive_units.sp ;;
    extracted) deck=$here/passive_extracted.sp ;;
    *)
        echo "usage: $0 [model|extracted]" >&2
        exit 2
        ;;
esac

# name, model section, temperature, resistor and capacitor corner
corners=(
    "tt tt 27 typical"
    "ss_hot ss 125 high"
    "ff_cold ff -40 low"
)

# extracted cells and their ports
if [ "$mode" = extracted ]; then
    missing=()
    for cell in feedback_resistor mim_unit; do
        [ -f "$netlists/$cell.spice" ] || missing+=("$netlists/$cell.spice")
    done
    if [ ${#missing[@]} -gt 0 ]; then
        echo "extracted netlists not found (make signoff writes them): ${missing[*]}" >&2
        exit 1
    fi
    for entry in "feedback_resistor A B VSS" "mim_unit TOP BOT VSS"; do
        read -r cell ports <<<"$entry"
        header=$(awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { $1 = $1; print; exit }' "$netlists/$cell.spice")
        if [ "${header,,}" != ".subckt ${cell,,} ${ports,,}" ]; then
            echo "expected '.subckt $cell $ports' in $netlists/$cell.spice, found '$header'" >&2
            exit 1
        fi
    done
fi

# tt lines of the deck moved to another process section
section_sed() {
    sed -e "s#continuous/parameters_fet_tt\.spice#continuous/parameters_fet_$1.spice#" \
        -e "s#corners/tt\.spice#corners/$1.spice#" \
        -e "s#corners/tt/specialized_cells\.spice#corners/$1/specialized_cells.spice#"
}

# resistor and capacitor corner, as signoff sets it
level_sed() {
    if [ "$1" = typical ]; then
        cat
    else
        sed -e "s#parameters_res_nom\.spice#parameters_res_$1.spice#" \
            -e "s#parameters_cap_nom\.spice#parameters_cap_$1.spice#" \
            -e "s#res_typical__cap_typical#res_${1}__cap_$1#"
    fi
}

# include lines of the kit's own section
section_includes() {
    awk -v section="$1" -v kit="$kit" '
        $1 == ".lib" && $2 == section { inside = 1; next }
        $1 == ".endl" { inside = 0 }
        inside && $1 == ".include" { print ".include " kit "/" $2 }' "$kit/sky130.lib.spice" \
        | level_sed "$2"
}

start=$SECONDS
mkdir -p "$run/$mode"

for corner in "${corners[@]}"; do
    read -r name section temp level <<<"$corner"
    dir=$run/$mode/$name
    mkdir -p "$dir"
    section_sed "$section" <"$deck" | level_sed "$level" \
        | sed -e "s#\$PDK_ROOT#$PDK_ROOT#" \
            -e "s#^\.temp 27\$#.temp $temp#" \
            -e "s#^\.param seglen=5 capw=2 capl=2\$#.param seglen=$seglen capw=$capw capl=$capl#" \
            -e "s#^\.include \.\./\.\./build/signoff/phase_shifter/netlists/#.include $netlists/#" \
            >"$dir/deck.sp"

    # stop if a line that sed rewrites has changed
    lines=(".temp $temp" ".param seglen=$seglen capw=$capw capl=$capl")
    if [ "$mode" = extracted ]; then
        lines+=(".include $netlists/feedback_resistor.spice" ".include $netlists/mim_unit.spice")
    fi
    for line in "${lines[@]}"; do
        if ! grep -qxF -- "$line" "$dir/deck.sp"; then
            echo "could not set '$line' in $dir/deck.sp" >&2
            exit 1
        fi
    done
    if ! diff <(grep "^\.include $kit/" "$dir/deck.sp") <(section_includes "$section" "$level") >"$dir/models.diff"; then
        echo "model block of $dir/deck.sp differs from the $section section of the kit, see $dir/models.diff" >&2
        exit 1
    fi
done

# one single-threaded ngspice per corner
pids=()
for corner in "${corners[@]}"; do
    read -r name _ <<<"$corner"
    dir=$run/$mode/$name
    (cd "$dir" && ngspice -b deck.sp >ngspice.log 2>&1) &
    pids+=("$!:$dir")
done
failed=0
for entry in "${pids[@]}"; do
    if ! wait "${entry%%:*}"; then
        echo "ngspice failed in ${entry#*:}" >&2
        failed=1
    fi
done
[ "$failed" -eq 0 ] || exit 1

figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$1/ngspice.log" \
        || { echo "no $2 in $1/ngspice.log" >&2; exit 1; }
}

echo "runs in $run/$mode, segment l = $seglen um, MIM $capw x $capl um"
echo
if [ "$mode" = model ]; then
    printf '%-8s %8s %8s %8s %8s %8s %8s %8s %8s\n' \
        corner r_seg r_stall r_2 r_4 r_8 r8/8r c_body c_mim
    printf '%-8s %8s %8s %8s %8s %8s %8s %8s %8s\n' \
        "" "(kOhm)" "(kOhm)" "(kOhm)" "(kOhm)" "(kOhm)" "" "(fF)" "(fF)"
    for corner in "${corners[@]}"; do
        read -r name _ <<<"$corner"
        dir=$run/$mode/$name
        rseg=$(figure "$dir" r_seg); rstall=$(figure "$dir" r_seg_stall)
        r2=$(figure "$dir" r_2); r4=$(figure "$dir" r_4); r8=$(figure "$dir" r_8)
        cbody=$(figure "$dir" c_seg_body); cmim=$(figure "$dir" c_mim)
        awk -v c="$name" -v r="$rseg" -v rs="$rstall" -v r2="$r2" -v r4="$r4" -v r8="$r8" \
            -v cb="$cbody" -v cm="$cmim" \
            'BEGIN { printf "%-8s %8.4f %8.4f %8.3f %8.3f %8.3f %8.5f %8.4f %8.4f\n",
                     c, r / 1e3, rs / 1e3, r2 / 1e3, r4 / 1e3, r8 / 1e3, r8 / (8 * r), cb * 1e15, cm * 1e15 }'
    done
else
    printf '%-8s %9s %9s %9s %8s %8s %8s %8s %8s %8s\n' \
        corner r_ext r_stall r_model c_body c_tb c_bt c_top c_bot c_model
    printf '%-8s %9s %9s %9s %8s %8s %8s %8s %8s %8s\n' \
        "" "(kOhm)" "(kOhm)" "(kOhm)" "(fF)" "(fF)" "(fF)" "(fF)" "(fF)" "(fF)"
    for corner in "${corners[@]}"; do
        read -r name _ <<<"$corner"
        dir=$run/$mode/$name
        rext=$(figure "$dir" r_ext); rstall=$(figure "$dir" r_ext_stall); rmodel=$(figure "$dir" r_model)
        cbody=$(figure "$dir" c_ext_body); ctb=$(figure "$dir" c_top_bot); cbt=$(figure "$dir" c_bot_top)
        ctop=$(figure "$dir" c_top_vss); cbot=$(figure "$dir" c_bot_vss); cmodel=$(figure "$dir" c_mim_model)
        awk -v c="$name" -v r="$rext" -v rs="$rstall" -v rm="$rmodel" -v cb="$cbody" -v ctb="$ctb" \
            -v cbt="$cbt" -v ct="$ctop" -v cbo="$cbot" -v cm="$cmodel" \
            'BEGIN { printf "%-8s %9.4f %9.4f %9.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f\n",
                     c, r / 1e3, rs / 1e3, rm / 1e3, cb * 1e15, ctb * 1e15, cbt * 1e15, ct * 1e15, cbo * 1e15, cm * 1e15 }'
    done
fi

echo
echo "elapsed = $((SECONDS - start)) s"
