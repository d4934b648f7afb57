#!/usr/bin/env bash
# Installs what the tests and the sign-off use, on a fresh machine of this kind.
set -euo pipefail

# DEBIAN PACKAGES
if ! command -v iverilog >/dev/null || ! command -v ngspice >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq iverilog ngspice
fi

# PYTHON PACKAGES
python3 -m pip install -q --disable-pip-version-check --no-warn-script-location -r requirements.txt

# TOOLS THAT NO REGISTRY SERVES
for tool in signoff ngspice iverilog vvp magic netgen klayout make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT holds no sky130A" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME holds no OpenROAD flow Makefile" >&2; exit 1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no ivlng.so for d_cosim" >&2; exit 1; }
