#!/usr/bin/env bash
# OpenSTA on a written Liberty file: no warning or error, and the LVF sigma tables in use.
set -euo pipefail
lib=$1
mkdir -p build/sta
slack=()
for quantile in 0 3; do
    log=build/sta/check.q$quantile.log
    OXSIGMA_LIB=$lib OXSIGMA_QUANTILE=$quantile sta -no_init -exit sta/check.tcl > "$log" 2>&1
    if grep -E -i "warning|error" "$log"; then
        echo "sta: OpenSTA reported the lines above on $lib"
        exit 1
    fi
    # the slack line of the worst path that report_checks printed
    value=$(awk '/slack \((MET|VIOLATED)\)/ { print $1; exit }' "$log")
    if [ -z "$value" ]; then
        echo "sta: no slack in $log"
        exit 1
    fi
    slack+=("$value")
done
# the 3-sigma slack must be smaller than the mean slack, or the sigma tables were not read
if ! awk -v mean="${slack[0]}" -v late="${slack[1]}" 'BEGIN { exit !(late < mean) }'; then
    echo "sta: slack at quantile 3 (${slack[1]}) is not below quantile 0 (${slack[0]})"
    exit 1
fi
echo "sta: $lib read with no warning; worst slack ${slack[0]} ns at the mean, ${slack[1]} ns at 3 sigma"
