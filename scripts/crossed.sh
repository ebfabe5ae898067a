#!/usr/bin/env bash
# Crossed corners of the receive chain
set -euo pipefail
cd "$(dirname "$0")/.."

benches="${BENCHES:-sparam noise stab conv power startup wake chain}"
cores="${CORES:-2}"
out=build/crossed
mkdir -p "$out"

# run one crossing and print its table
run() {
    local name=$1
    shift
    echo "crossed: $name ($benches)"
    if ! signoff sim scripts/crossed.toml $benches --samples 0 -j "$cores" --out "$out/$name" "$@" > "$out/$name.log" 2>&1; then
        echo "crossed: $name failed, see $out/$name.log" >&2
        status=1
    fi
    cat "$out/$name/spec/table.md"
}

# ss at the high rail and ff at the low rail, each at its own temperature
status=0
run slow_high_rail --corner slow --at vdd=2.75
run fast_low_rail --corner fast --at vdd=2.25

# typical transistors with the passives and the bipolars at both extremes
run typ_passives --corner typ_wcs,typ_bcs
exit "$status"
