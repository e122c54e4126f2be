#!/usr/bin/env bash
# Builds the logic for ngspice's d_cosim from source, on every call, stopping on any error:
#   build/logic/bist_wrap.so  all of the logic (rtl/bist_wrap.v around rtl/bist_top.sv)
#   build/logic/osc_wrap.so   one biquad's switch decode, for the oscillator benches
#   build/logic/ana_wrap.so   one biquad's switch decode and the mux enables, for the analyzer benches
# Each through Verilator by ngspice's vlnggen script. The wrappers are generated with their d_cosim
# node lists by scripts/gen_logic_io.py, which must be up to date; Verilator's generated headers
# must list the vectors in the order and widths that the node lists assume, none over 32 bits
# (the shim reads bits with a 32-bit shift).
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/logic"
jobs=${LOGIC_BUILD_JOBS:-2}
py=${PYTHON:-python3}

command -v ngspice >/dev/null || { echo "build_logic: ngspice not found" >&2; exit 1; }
command -v verilator >/dev/null || { echo "build_logic: verilator not found" >&2; exit 1; }
"$py" "$root/scripts/gen_logic_io.py" --check || {
    echo "build_logic: run scripts/gen_logic_io.py: the generated wrappers are out of date" >&2; exit 1; }

rm -rf "$out"
mkdir -p "$out"
export MAKEFLAGS="-j$jobs"

build() {   # build TOP SOURCES...: one library, named after the wrapper
    local top=$1; shift
    local srcs=("$@")
    # Lint first: vlnggen reports a Verilator error only in its log, never in its exit status.
    verilator --lint-only -Wall -I"$root/rtl" --top-module "$top" "${srcs[@]}"
    local dir="$out/$top"
    mkdir -p "$dir"
    local log="$dir/vlnggen.log"
    # vlnggen names the library after the first *.v argument and passes every argument to
    # Verilator. No -march flag is given: the default flags of the Verilator build.
    if ! (cd "$dir" && ngspice vlnggen -- --top-module "$top" -Wall -I"$root/rtl" "${srcs[@]}") >"$log" 2>&1; then
        cat "$log" >&2; echo "build_logic: vlnggen failed for $top" >&2; exit 1
    fi
    if grep -qE '^%(Error|Warning)|[Ee]rror:|Can not find|No such file' "$log"; then
        cat "$log" >&2; echo "build_logic: errors in the Verilator build of $top (log: $log)" >&2; exit 1
    fi
    [ -s "$dir/$top.so" ] || { cat "$log" >&2; echo "build_logic: $dir/$top.so was not made" >&2; exit 1; }
    if grep -rqs -- '-march=native' "$dir/${top}_obj_dir"/*.mk "$log"; then
        echo "build_logic: the Verilator build of $top used -march=native" >&2; exit 1
    fi
    local syms
    syms=$(nm -D --defined-only "$dir/$top.so")
    grep -q ' Cosim_setup$' <<<"$syms" || { echo "build_logic: $top.so has no Cosim_setup" >&2; exit 1; }
    # The generated headers against the node lists: "name:width" in order.
    local want_in want_out got_in got_out
    { read -r want_in; read -r want_out; } < <("$py" "$root/scripts/gen_logic_io.py" --vectors "$top")
    got_in=$(sed -nE 's/^VL_DATA\([0-9]*,([a-z0-9_]+),([0-9]+),0\)$/\1:\2/p' "$dir/${top}_obj_dir/inputs.h" |
             awk -F: '{printf "%s%s:%d", (NR>1?" ":""), $1, $2+1}')
    got_out=$(sed -nE 's/^VL_DATA\([0-9]*,([a-z0-9_]+),([0-9]+),0\)$/\1:\2/p' "$dir/${top}_obj_dir/outputs.h" |
              awk -F: '{printf "%s%s:%d", (NR>1?" ":""), $1, $2+1}')
    if [ "$got_in" != "$want_in" ] || [ "$got_out" != "$want_out" ]; then
        echo "build_logic: $top's generated port order differs from the node lists:" >&2
        echo "  inputs  header '$got_in'  expected '$want_in'" >&2
        echo "  outputs header '$got_out'  expected '$want_out'" >&2
        exit 1
    fi
    cp "$dir/$top.so" "$out/$top.so"
    echo "build_logic: built $out/$top.so ($got_in -> $got_out)"
}

build bist_wrap "$root/rtl/bist_wrap.v" "$root/rtl/bist_top.sv" "$root/rtl/bist_ctrl.sv" "$root/rtl/sw_decode.sv" \
    "$root/rtl/mux_decode.sv"
build osc_wrap "$root/rtl/osc_wrap.v" "$root/rtl/sw_decode.sv"
build ana_wrap "$root/rtl/ana_wrap.v" "$root/rtl/sw_decode.sv" "$root/rtl/mux_decode.sv"
