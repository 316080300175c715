#!/usr/bin/env bash
# The kit's DRC (density rules off) and LVS on a routed block: kit_decks.sh RESULTS TOPCELL RUN_DIR
# RESULTS holds the flow's 6_final.gds and 6_final.odb; EPIGUARD_CDL our CDL (default cdl/epiguard.cdl).
# Exit 0 only when DRC is clean and LVS matches.
set -uo pipefail
[ $# -eq 3 ] || { echo "usage: $0 RESULTS TOPCELL RUN_DIR" >&2; exit 2; }
results=$(cd "$1" && pwd) || exit 2
top=$2
run=$3
root=$(cd "$(dirname "$0")/.." && pwd)
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
python=${PYTHON_EXE:-python3}
tech=$PDK_ROOT/$PDK/libs.tech/klayout/tech
ours=$(realpath -e "${EPIGUARD_CDL:-$root/cdl/epiguard.cdl}") || exit 2
cdls="$PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl $ours"
rm -rf "$run" && mkdir -p "$run"

# DRC
SECONDS=0
"$python" "$tech/drc/run_drc.py" --path="$results/6_final.gds" --topcell="$top" \
    --run_dir="$run/drc" --mp=2 --density_thr=1 --no_density > "$run/drc.log" 2>&1
drc=$?
echo "kit DRC: exit $drc in $SECONDS s ($run/drc.log)"

# block CDL
# write_cdl reads the masters for their pin order only, so the two .INCLUDE lines carry
# the devices; -include_fillers keeps decaps, which are filler cells with transistors.
printf 'read_db %s\nwrite_cdl -include_fillers -masters {%s} %s\n' \
    "$results/6_final.odb" "$cdls" "$run/body.cdl" > "$run/write_cdl.tcl"
openroad -no_init -no_splash -threads 1 -exit "$run/write_cdl.tcl" > "$run/write_cdl.log" 2>&1 \
    || { echo "kit LVS: write_cdl failed ($run/write_cdl.log)" >&2; exit 2; }
{ for cdl in $cdls; do echo ".INCLUDE \"$cdl\""; done; cat "$run/body.cdl"; } > "$run/$top.cdl"

# LVS
# run_lvs.py exits 0 on a mismatch too, and names its log after the GDS file
SECONDS=0
"$python" "$tech/lvs/run_lvs.py" --layout="$results/6_final.gds" --netlist="$run/$top.cdl" \
    --topcell="$top" --run_mode=deep --run_dir="$run/lvs" > "$run/lvs.log" 2>&1
grep -q "Congratulations! Netlists match." "$run/lvs/6_final.log" 2>/dev/null
lvs=$?
echo "kit LVS: $([ $lvs -eq 0 ] && echo "netlists match" || echo "no match") in $SECONDS s ($run/lvs/6_final.log)"
[ $drc -eq 0 ] && [ $lvs -eq 0 ]
