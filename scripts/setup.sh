#!/usr/bin/env bash
# Installs what the benches and tests use, where it is missing.
set -euo pipefail

need=()
command -v make >/dev/null || need+=(make)
command -v ngspice >/dev/null || need+=(ngspice)
[ -x /usr/bin/time ] || need+=(time)
command -v python3 >/dev/null || need+=(python3 python3-pip)
if [ ${#need[@]} -gt 0 ]; then
    apt-get update
    apt-get install -y "${need[@]}"
fi

python3 -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined" ]; then
    echo "the sky130A kit is not under PDK_ROOT (${PDK_ROOT:-/opt/pdk})" >&2
    exit 1
fi
command -v signoff >/dev/null || { echo "signoff is not installed (see README.md)" >&2; exit 1; }
