#!/usr/bin/env bash
# Yosys maps synth/small.v onto a written Liberty file.
set -euo pipefail
lib=$1
mkdir -p build/synth
# abc hangs where TMPDIR is long
if ! OXSIGMA_LIB=$lib TMPDIR=/tmp yosys -c synth/map.tcl > build/synth/map.log 2>&1; then
    tail -20 build/synth/map.log
    echo "synth: Yosys failed to map synth/small.v onto $lib"
    exit 1
fi
cells=$(grep -c "sky130_fd_sc_hd__" build/synth/small_mapped.v || true)
kinds=$(grep -o "sky130_fd_sc_hd__[a-z0-9_]*" build/synth/small_mapped.v | sort -u | tr '\n' ' ')
echo "synth: Yosys mapped synth/small.v onto $lib ($cells cell instances: $kinds)"
