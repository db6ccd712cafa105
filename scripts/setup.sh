#!/usr/bin/env bash
# Tools the benches and tests need, installed where missing
set -euo pipefail

need=()
command -v tclsh >/dev/null 2>&1 || need+=(tcl)
command -v make >/dev/null 2>&1 || need+=(make)
command -v ngspice >/dev/null 2>&1 || need+=(ngspice)
command -v gcc >/dev/null 2>&1 || need+=(gcc)
if ((${#need[@]})); then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${need[@]}"
fi

# Tools that no registry serves here: their absence is a failure, never a skip
for tool in tclsh ngspice gcc signoff iverilog iverilog-vpi vvp yosys openvaf; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ] || { echo "setup: the ASAP7 kit is missing under PDK_ROOT" >&2; exit 1; }
ls /usr/local/lib/ngspice/ivlng.so >/dev/null 2>&1 || [ -n "$(find / -name ivlng.so -path '*ngspice*' 2>/dev/null | head -1)" ] || { echo "setup: ngspice's Icarus bridge (ivlng.so) is missing" >&2; exit 1; }
mkdir -p build
touch build/.setup
