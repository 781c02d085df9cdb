#!/bin/bash
# Rebuild the device table, the sizes file and the sizing report under a
# folder, then compare them with the committed copies or copy them over.
#   bash sizing/rebuild.sh FOLDER compare|update
set -u
folder=$1
mode=$2
tclsh=${TCLSH:-tclsh}
cd "$(dirname "$0")/.."
mkdir -p "$folder"
$tclsh sizing/characterise.tcl -out "$folder/devices.tcl" || exit 1
$tclsh sizing/bsnim.tcl -table "$folder/devices.tcl" -sizes "$folder/sizes.tcl" \
    -report "$folder/report.txt" || exit 1
status=0
for pair in "sizing/devices.tcl:devices.tcl" "blocks/lna/sizes.tcl:sizes.tcl" "sizing/report.txt:report.txt"; do
    committed=${pair%%:*}
    built=$folder/${pair##*:}
    if [ "$mode" = update ]; then
        cp "$built" "$committed"
    elif ! cmp -s "$committed" "$built"; then
        echo "sizing: $committed differs from the rebuilt $built"
        diff "$committed" "$built" | head -20
        status=1
    fi
done
[ "$mode" = compare ] && [ $status -eq 0 ] && echo "sizing: the committed table, sizes file and report match the rebuilt ones"
exit $status
