#!/usr/bin/env bash
# Install the packages that the make targets use
set -euo pipefail
cd "$(dirname "$0")/.."

# install the system packages, as root or through sudo
echo "setup: installing system packages"
sudo=""
[ "$(id -u)" -eq 0 ] || sudo="sudo"
export DEBIAN_FRONTEND=noninteractive
$sudo apt-get update -qq
$sudo apt-get install -y -qq make patch git python3 >/dev/null

# install the Python packages
echo "setup: installing Python packages from requirements.txt"
python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# check the tools that come with the machine
for tool in signoff ngspice iverilog vvp yosys magic netgen openroad klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is missing"; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME does not point at the OpenROAD flow"; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "setup: PDK_ROOT holds no sky130A"; exit 1; }
echo "setup: done"
