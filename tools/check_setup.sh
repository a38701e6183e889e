#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# check_setup.sh    tools and kit that the project needs
# ------------------------------------------------------------------------------
set -u
python=${1:-python3}

missing=()
for tool in "$python" signoff ngspice iverilog vvp yosys openroad klayout magic netgen; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ -z "${PDK_ROOT:-}" ]; then
    missing+=("the SKY130 kit (PDK_ROOT is not set)")
elif [ ! -d "$PDK_ROOT/sky130A" ]; then
    missing+=("the SKY130 kit ($PDK_ROOT/sky130A)")
fi

if [ ${#missing[@]} -gt 0 ]; then
    list=$(printf ', %s' "${missing[@]}")
    echo "setup: missing ${list:2}" >&2
    exit 1
fi
