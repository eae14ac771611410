#!/usr/bin/env bash
# adc8 control logic runs
set -euo pipefail

if [ "$#" -ne 2 ] || { [ "$1" != bench ] && [ "$1" != reset ]; }; then
  echo "usage: verify/run_logic.sh bench|reset BUILD_DIR" >&2
  exit 2
fi
test_name="logic_$1"
mkdir -p "$2"
build="$(cd "$2" && pwd)"
cd "$(dirname "$0")/.."
sources=(rtl/adc_ctrl.sv rtl/adc_sequencer.sv rtl/adc_clock_gate.sv)

# Pick the simulator and the figure
if [ "$1" = bench ]; then
  tools=(verilator)
  figure=failures
  version=(verilator --version)
  rm -rf "$build/logic_bench_obj"
  build_command=(verilator --binary --timing -j 2 --timescale 1ns/1ps --top-module logic_bench
    --Mdir "$build/logic_bench_obj" -o logic_bench verify/logic_bench.sv model/adc8_model.sv "${sources[@]}")
  run_command=("$build/logic_bench_obj/logic_bench")
else
  tools=(iverilog vvp)
  figure=unknown_outputs
  version=(iverilog -V)
  build_command=(iverilog -g2012 -s logic_reset -o "$build/logic_reset.vvp" verify/logic_reset.sv "${sources[@]}")
  run_command=(vvp -n "$build/logic_reset.vvp")
fi

# Check the tools
for tool in "${tools[@]}"; do
  if ! command -v "$tool" >/dev/null; then
    echo "$test_name: $tool is missing" >&2
    exit 1
  fi
done

# Build
# The build log stays in its own file, because a printed "name = number" line would be read as a figure.
echo "$test_name: building with $("${version[@]}" 2>&1 | head -n 1) in $build"
log="$build/${test_name}_build.log"
if ! "${build_command[@]}" >"$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "$test_name: build failed, log in $log" >&2
  exit 1
fi

# Run
echo "$test_name: running"
"${run_command[@]}" | tee "$build/$test_name.log"
if ! grep -Eq "^$figure = [0-9]+\$" "$build/$test_name.log"; then
  echo "$test_name: no $figure line was printed" >&2
  exit 1
fi
