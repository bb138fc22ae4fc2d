#!/usr/bin/env bash
# The gate_flush deck, the model's stand-in logic and taprill_command must hold frame_rst
# for the same time.
set -euo pipefail
root=${1:?project root}

value() {
    local file=$1 pattern=$2 found
    found=$(sed -n "s/$pattern/\1/p" "$root/$file" | head -n 1)
    if [ -z "$found" ]; then
        echo "frame_reset: no match for '$pattern' in $file" >&2
        exit 1
    fi
    echo "$found"
}

rtl=$(value rtl/taprill_command.sv '^ *localparam int unsigned FrameCycles = \([0-9][0-9]*\);.*')
deck=$(value benches/design/gate_flush.sp '^\.param frame_tck=\([0-9][0-9]*\)$')
model=$(value model/src/standin.cpp '^constexpr long frame_reset_cycles = \([0-9][0-9]*\);$')

echo "taprill_command $rtl cycles, gate_flush deck $deck tCK, stand-in logic $model cycles"
if [ $((rtl * 4)) -ne "$deck" ] || [ "$rtl" -ne "$model" ]; then
    echo "frame_reset: the three disagree" >&2
    exit 1
fi
