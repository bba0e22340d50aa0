#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh  install the packages that Sniffhold builds and tests with
# ---------------------------------------------------------------------------
set -euo pipefail

# Debian packages
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch coreutils > /dev/null

# Python packages
python3 -m pip install --quiet --no-cache-dir numpy scipy scikit-rf matplotlib pytest gdstk

# tools that come with the machine image
for tool in ngspice iverilog vvp yosys signoff; do
    command -v "$tool" > /dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
