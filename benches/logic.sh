#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

# KIT CELL MODELS
cells=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
if [ ! -f "$cells/sg13g2_stdcell.v" ] || [ ! -f "$cells/sg13g2_udp.v" ]; then
  echo "ERROR no standard-cell Verilog models under '$cells' (is PDK_ROOT set?)"
  exit 1
fi

# COMPILE
# Icarus answers the kit's timing paths with 'sorry' lines and goes on. Only the exit
# status decides.
if ! iverilog -g2012 -o "$work/logic.vvp" -s tb_scan_ctrl \
    "$root/rtl/scan_ctrl.sv" "$root/rtl/macro_model.sv" "$root/rtl/tb_scan_ctrl.sv" \
    -l "$cells/sg13g2_udp.v" -l "$cells/sg13g2_stdcell.v" \
    > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "ERROR logic bench did not compile"
  exit 1
fi

# RUN
status=0
vvp -n "$work/logic.vvp" > "$work/main.log" 2>&1 || status=1
vvp -n "$work/logic.vvp" +reset_test > "$work/reset.log" 2>&1 || status=1

grep -v -E '^(failures|unknown_outputs) = ' "$work/main.log" "$work/reset.log" --no-filename

main_line=$(grep -E '^failures = [0-9]+$' "$work/main.log")
reset_line=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log")

if [ "$status" -ne 0 ] || [ "$(grep -c -E '^failures = ' "$work/main.log")" -ne 1 ] \
    || [ "$(grep -c -E '^unknown_outputs = ' "$work/reset.log")" -ne 1 ]; then
  echo "ERROR logic bench run failed or printed no result"
  exit 1
fi

echo "$main_line"
echo "$reset_line"
