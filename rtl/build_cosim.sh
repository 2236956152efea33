#!/usr/bin/env bash
# Builds girt_test_cosim.so for ngspice's d_cosim into the folder given (default build/cosim).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-$root/build/cosim}

for tool in ngspice verilator g++ make nm; do
    if ! command -v "$tool" >/dev/null; then
        echo "build_cosim: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"

# vlnggen names the library after its first .v argument and ignores .sv, so
# the wrapper is handed over through a .v link. vlnggen also returns 0 after a
# failed Verilator or g++ step, so success is judged by the library alone.
rm -rf girt_test_cosim_obj_dir girt_test_cosim.so girt_test_cosim.v
ln -s "$root/rtl/girt_test_cosim.sv" girt_test_cosim.v
ngspice vlnggen -- \
    --top-module girt_test_cosim -Wall --build-jobs 2 \
    girt_test_cosim.v "$root/rtl/girt_test.sv" \
    > vlnggen.log 2>&1 || true

if [ ! -s girt_test_cosim.so ]; then
    cat vlnggen.log >&2
    echo "build_cosim: vlnggen made no shared library" >&2
    exit 1
fi

symbols=$(nm -D --defined-only girt_test_cosim.so)
if ! grep -qw Cosim_setup <<<"$symbols"; then
    echo "build_cosim: Cosim_setup missing from girt_test_cosim.so" >&2
    exit 1
fi

# Decks cannot read the environment inside a string, but they can in an
# .include path, so the library path goes into a one-line include.
echo ".param girt_test_cosim=\"$out/girt_test_cosim.so\"" > girt_test_cosim.inc

echo "$out/girt_test_cosim.so"
