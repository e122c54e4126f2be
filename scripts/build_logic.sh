#!/usr/bin/env bash
# Builds the BIST logic for ngspice's d_cosim: rtl/bist_wrap.v (one input and one output
# vector) around rtl/bist_ctrl.sv, compiled by Verilator through ngspice's vlnggen script,
# into build/logic/bist_wrap.so. It builds from source on every call and stops on any error.
# Decks load the result as "$ROOT/build/logic/bist_wrap.so" (see spice/bist_logic.spice).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/logic"
jobs=${LOGIC_BUILD_JOBS:-2}

command -v ngspice >/dev/null || { echo "build_logic: ngspice not found" >&2; exit 1; }
command -v verilator >/dev/null || { echo "build_logic: verilator not found" >&2; exit 1; }

# Lint first: vlnggen reports a Verilator error only in its log, never in its exit status.
verilator --lint-only -Wall --top-module bist_wrap \
    "$root/rtl/bist_wrap.v" "$root/rtl/bist_ctrl.sv"

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names the library after the first *.v argument (bist_wrap.so) and passes every
# argument to Verilator. No -march flag is given: the default flags of the Verilator build.
export MAKEFLAGS="-j$jobs"
log="$out/vlnggen.log"
if ! ngspice vlnggen -- --top-module bist_wrap -Wall \
        "$root/rtl/bist_wrap.v" "$root/rtl/bist_ctrl.sv" >"$log" 2>&1; then
    cat "$log" >&2
    echo "build_logic: vlnggen failed" >&2
    exit 1
fi
if grep -qE '^%(Error|Warning)|[Ee]rror:|Can not find|No such file' "$log"; then
    cat "$log" >&2
    echo "build_logic: errors in the Verilator build (log: $log)" >&2
    exit 1
fi
if [ ! -s "$out/bist_wrap.so" ]; then
    cat "$log" >&2
    echo "build_logic: $out/bist_wrap.so was not made" >&2
    exit 1
fi
if grep -rqs -- '-march=native' "$out/bist_wrap_obj_dir"/*.mk "$log"; then
    echo "build_logic: the Verilator build used -march=native" >&2
    exit 1
fi
# The library must export the entry point that d_cosim looks up.
syms=$(nm -D --defined-only "$out/bist_wrap.so")
if ! grep -q ' Cosim_setup$' <<<"$syms"; then
    echo "build_logic: $out/bist_wrap.so has no Cosim_setup" >&2
    exit 1
fi
echo "build_logic: built $out/bist_wrap.so"
