#!/usr/bin/env bash
set -euo pipefail

# PACKAGES
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch rsync python3 python3-pip python3-numpy python3-pytest python3-matplotlib >/dev/null

# The python3 first on PATH may not be Debian's, so it gets its own packages
if ! python3 -c 'import numpy, pytest, klayout.db, matplotlib' 2>/dev/null; then
	python3 -m pip install -q pytest numpy klayout matplotlib 2>/dev/null ||
		python3 -m pip install -q --break-system-packages pytest numpy klayout matplotlib
fi

# Icarus Verilog 13 comes with the machine. Debian's own is older, and is installed only where none is found.
command -v iverilog >/dev/null || apt-get install -y -qq iverilog >/dev/null

# TOOLS ON THE MACHINE
# ngspice 45 with OSDI, Magic, KLayout, the IHP SG13G2 kit and signoff come with the machine, and no registry serves them.
missing=0
for tool in ngspice magic klayout signoff iverilog vvp; do
	command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; missing=1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" >&2; missing=1; }
exit "$missing"
