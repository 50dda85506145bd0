#!/bin/sh
# Builds caddis_cosim for d_cosim with Verilator and runs the smoke deck in ngspice
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl/cosim"
rm -rf "$out"
mkdir -p "$out"
cd "$out" || exit 1

# vlnggen names its output after a .v source, so with .sv sources we rename the library
if ! ngspice vlnggen -- -GPRESET=1 -GKP=40 -GKI=48 -GN_WORD=491520 \
        "$root/rtl/sim/caddis_cosim.sv" "$root"/rtl/*.sv >vlnggen.log 2>&1 || [ ! -f .so ]; then
    echo "FAIL cosim build (log in $out/vlnggen.log)"
    exit 1
fi
mv .so caddis_cosim.so

ngspice -b "$root/tests/rtl/cosim_smoke.cir" >smoke.log 2>&1

# Each measure must have run. The library is built with PRESET=1, so the enables come with
# the reset values, one d_cosim delay after the reset falls (1.05 ns)
python3 - "$out/smoke.log" <<'PYTHON'
import re
import sys

text = open(sys.argv[1]).read()
values = {}
for name in ("en_dco_rise", "ratio0_rise_10", "fine0_rise_10", "fine7_fall_1"):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if match is None:
        print(f"FAIL cosim smoke: {name} did not run")
        sys.exit(1)
    values[name] = float(match.group(1))
    print(f"{name} = {values[name]:.4g}")

if not 1.3e-9 < values["en_dco_rise"] < 1.5e-9:
    print("FAIL cosim smoke: en_dco should rise 300 ps after the reset falls")
    sys.exit(1)
print("PASS cosim smoke")
PYTHON
