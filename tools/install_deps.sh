#!/usr/bin/env bash
# Installs the Debian packages that the project uses, and checks the tools
# that the machine itself provides
set -euo pipefail

packages=(make patch tcl tcllib python3-docutils gnuplot-nox util-linux)
missing=()
for package in "${packages[@]}"; do
    if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        missing+=("$package")
    fi
done
if ((${#missing[@]})); then
    echo "installing ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in tclsh ngspice; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "$tool is not installed" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "the ihp-sg13g2 kit is not installed under PDK_ROOT" >&2
    exit 1
fi
