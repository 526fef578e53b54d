#!/usr/bin/env bash
# packages the build and the tests use; the EDA tools and the kit come with the machine
set -euo pipefail

missing=()
for command in make rsync; do
    command -v "$command" >/dev/null || missing+=("$command")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

python3 -m pip install -q --disable-pip-version-check -r tools/requirements.txt

for tool in ngspice xschem netgen magic klayout iverilog vvp yosys openroad signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "setup: no sky130A under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no OpenROAD flow under ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
