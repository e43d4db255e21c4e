#!/usr/bin/env bash
set -u

config=tests/cases/crossings.toml
out=build/crossings
crossings="ss_cold ff_low_hot ff_high_cold ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_wcs_low_hot"
locked="tt ss_hot ff_hot"
blocks="bias_startup ota1_cmfb trim_range ota1_trim ota2_ac ota2_cmfb comparator nonoverlap"

# one run, started by xargs below
if [ "${1:-}" = --one ]; then
    bench=$2 corner=$3 shift=$4
    name=$bench.$corner at=()
    if [ "$shift" != 0 ]; then
        name=$name.dcm$shift at=(--at "dcm=$shift")
    fi
    signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" --schematic -j 1 \
        --out "$out/$name" > "$out/$name.log" 2>&1
    exit 0
fi

runs() {
    for corner in $crossings; do
        for bench in $blocks; do
            echo "$bench $corner 0"
        done
        for shift in 0 0.02 -0.02; do
            echo "ota1_ac $corner $shift"
        done
    done
    for corner in $locked; do
        for shift in 0.02 -0.02; do
            echo "ota1_ac $corner $shift"
        done
        echo "ota1_trim $corner 0"
    done
}

# benches named as arguments, or every bench
wanted() {
    [ $# -eq 1 ] && return 0
    local bench=$1 keep
    shift
    for keep in "$@"; do
        [ "$keep" = "$bench" ] && return 0
    done
    return 1
}

mkdir -p "$out"
: > "$out/runs"
runs | while read -r bench corner shift; do
    wanted "$bench" "$@" && echo "$bench $corner $shift" >> "$out/runs"
done

# at most two simulations at once
xargs -a "$out/runs" -n 3 -P 2 bash "$0" --one

# whole modulator last and alone, at fast and hot with the low supply
if wanted mod_dc25 "$@"; then
    echo "mod_dc25 ff_low_hot 0" >> "$out/runs"
    bash "$0" --one mod_dc25 ff_low_hot 0
fi

# one line a run from the row verdicts that signoff printed
failed=0 missed=0 total=0
while read -r bench corner shift; do
    name=$bench.$corner label=$corner
    if [ "$shift" != 0 ]; then
        name=$name.dcm$shift label="$corner dcm=$shift"
    fi
    total=$((total + 1))
    line=$(awk '
        /^row / && / on the schematic: / {
            row = $2; sub(/,$/, "", row)
            status = $3
            if (status == "not") { bad = 1; next }
            figure = $0; sub(/^[^:]*: /, "", figure)
            range = ""
            if (match(figure, /; [0-9]+ values from .*/))
                range = ", " substr(figure, RSTART + 2)
            sub(/\) at .*/, ")", figure)
            text = text sep row " " figure range " " status; sep = " | "
            if (status == "missed") miss = 1
            count++
        }
        /^row / && !/ on the schematic: / { bad = 1 }
        /^SIGNOFF ERROR/ { bad = 1 }
        END {
            if (bad || count == 0) print "NO FIGURES"
            else print (miss ? "MISSED " : "ok     ") text
        }' "$out/$name.log" 2>/dev/null)
    [ -n "$line" ] || line="NO FIGURES"
    case $line in
        "NO FIGURES"*) failed=$((failed + 1)) line="$line, see $out/$name.log" ;;
        MISSED*) missed=$((missed + 1)) ;;
    esac
    printf '%-13s %-24s %s\n' "$bench" "$label" "$line"
done < "$out/runs"

echo "crossings: $total runs, $missed with a missed row, $failed without figures"
[ "$failed" -eq 0 ] && [ "$missed" -eq 0 ]
