#!/usr/bin/env bash
# Machine set-up: Debian packages the project uses beside the tools of the chip machine image
set -euo pipefail

packages=(tcl tcllib make rsync python3 gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${missing[@]}"
fi

# tools that come with the machine image, not from a registry
status=0
for tool in ngspice xschem yosys magic netgen klayout iverilog vvp openroad openvaf gnuplot signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH; the project needs it" >&2
        status=1
    fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
    echo "setup: the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
    status=1
fi
exit $status
