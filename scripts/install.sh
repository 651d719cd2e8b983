#!/usr/bin/env bash
# Packages the benches, tests and plots use; the EDA tools come with the machine and are only checked.
set -euo pipefail
cd "$(dirname "$0")/.."

if ! command -v make >/dev/null; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make
fi

python3 -m pip install -q --disable-pip-version-check -r requirements.txt

for tool in ngspice signoff verilator iverilog vvp yosys magic; do
  command -v "$tool" >/dev/null || { echo "install.sh: $tool is not on PATH; the benches and sign-off need it" >&2; exit 1; }
done
[ -f "${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice" ] || {
  echo "install.sh: no sky130A models under $PDK_ROOT" >&2; exit 1; }
"${PYTHON_EXE:?PYTHON_EXE is not set}" -c "import klayout.db, klayout.lay" || {
  echo "install.sh: $PYTHON_EXE has no klayout module; the layout picture needs it" >&2; exit 1; }
