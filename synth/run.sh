#!/usr/bin/env bash
# Yosys maps synth/small.v onto a written Liberty file.
set -euo pipefail
lib=$1
out=${2:-build/synth}
mkdir -p "$out"

rm -f "$out/stand_in_map.v"
if ! build/venv/bin/python -m oxsigma.mapping "$lib" "$out/stand_in_map.v" > "$out/plan"; then
    echo "synth: cannot tell which cells of $lib ABC may map onto"
    exit 1
fi
field() {
    awk -v key="$1" '$1 == key { $1 = ""; sub(/^ /, ""); print }' "$out/plan" | sed 's/sky130_fd_sc_hd__//g'
}

# abc hangs where TMPDIR is long
if ! OXSIGMA_LIB=$lib OXSIGMA_OUT=$out OXSIGMA_PLAN=$out/plan TMPDIR=/tmp \
        yosys -c synth/map.tcl > "$out/map.log" 2>&1; then
    tail -20 "$out/map.log"
    echo "synth: Yosys failed to map synth/small.v onto $lib"
    exit 1
fi

if ! OXSIGMA_LIB=$lib OXSIGMA_OUT=$out yosys -c synth/equiv.tcl > "$out/equiv.log" 2>&1; then
    tail -20 "$out/equiv.log"
    echo "synth: the netlist mapped onto $lib does not compute synth/small.v"
    exit 1
fi
cells=$(grep -c "sky130_fd_sc_hd__" "$out/small_mapped.v" || true)
kinds=$(grep -o "sky130_fd_sc_hd__[a-z0-9_]*" "$out/small_mapped.v" | sort | uniq -c \
    | awk '{ sub(/sky130_fd_sc_hd__/, "", $2); printf "%s%s x%s", (NR > 1 ? ", " : ""), $2, $1 }')
if [ "$(field mapper)" = liberty ]; then
    dont_use=$(field dont_use)
    echo "synth: ABC mapped synth/small.v onto $lib with its Liberty mapper" \
        "($cells cell instances: $kinds; dont_use: ${dont_use:-none})"
    exit 0
fi
used=()
for cell in $(field dont_use); do
    if grep -q "sky130_fd_sc_hd__$cell " "$out/small_mapped.v"; then
        used+=("$cell")
    fi
done
echo "synth: $lib has $(field classes) class(es) of whole single-output cells ($(field whole))," \
    "and ABC's Liberty mapper needs three with a two-input AND or OR and an inverter among them," \
    "so Yosys used the abc -g NOR stand-in, its NOR on $(field nor) and its NOT on $(field not)" \
    "($cells cell instances: $kinds; with a left-out arc: ${used[*]:-none})"
