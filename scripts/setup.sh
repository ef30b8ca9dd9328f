#!/usr/bin/env bash
# installs what the make targets use: the distribution's tools, then the Python packages
set -euo pipefail
cd "$(dirname "$0")/.."

# tools from the distribution
missing=()
for tool in patch rsync iverilog; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -q
        apt-get install -y -q --no-install-recommends "${missing[@]}"
    else
        sudo apt-get update -q
        sudo apt-get install -y -q --no-install-recommends "${missing[@]}"
    fi
fi

# python packages, the klayout module among them, into the interpreter that make uses
"${PYTHON:-python3}" -m pip install -q --disable-pip-version-check -r requirements.txt
