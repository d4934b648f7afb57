#!/usr/bin/env bash
set -uo pipefail

fail() {
  echo "logic: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/../.." && pwd)
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
mkdir -p "$SIGNOFF_DIR" || fail "cannot make $SIGNOFF_DIR"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# COMPILE AND SIMULATE
simulate() {
  local top=$1
  local log="$SIGNOFF_DIR/$top.log"
  iverilog -g2012 -s "$top" -o "$SIGNOFF_DIR/$top.vvp" \
    "$root/benches/logic/$top.sv" "$root/rtl/trim_ctrl.sv" > "$SIGNOFF_DIR/$top.compile.log" 2>&1 \
    || { cat "$SIGNOFF_DIR/$top.compile.log" >&2; fail "$top does not compile"; }
  vvp -n "$SIGNOFF_DIR/$top.vvp" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "$top stopped with an error"; }

  # vvp can report a run-time error and still exit 0.
  if grep -q -E '^(ERROR|FATAL|VVP error|internal error)' "$log"; then
    tail -n 20 "$log" >&2
    fail "$top stopped with an error"
  fi
  grep -m 20 -E '^(mismatch|unknown output)' "$log" >&2 || true
}

# FIGURES
# Each figure line must be printed exactly once, as a count.
figure() {
  local top=$1 name=$2 lines
  lines=$(grep -E "^$name = " "$SIGNOFF_DIR/$top.log")
  [ -n "$lines" ] || fail "$top printed no $name line"
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || fail "$top printed more than one $name line"
  [[ $lines =~ ^$name\ =\ [0-9]+$ ]] || fail "$top printed an unreadable $name line: $lines"
  printf '%s\n' "$lines"
}

simulate trim_ctrl_tb
simulate trim_ctrl_reset_tb

checks=$(figure trim_ctrl_tb checks) || exit 1
failures=$(figure trim_ctrl_tb failures) || exit 1
samples=$(figure trim_ctrl_reset_tb reset_samples) || exit 1
unknowns=$(figure trim_ctrl_reset_tb unknown_outputs) || exit 1
[ "${checks##* }" -gt 0 ] || fail "trim_ctrl_tb made no checks"
[ "${samples##* }" -gt 0 ] || fail "trim_ctrl_reset_tb sampled no output"

printf '%s\n' "$checks" "$failures" "$samples" "$unknowns"
