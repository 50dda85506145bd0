#!/bin/sh
# Builds caddis_cosim for d_cosim with Verilator and runs the smoke deck in ngspice
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl/cosim"
rm -rf "$out"
mkdir -p "$out"
cd "$out" || exit 1

# vlnggen names its output after a .v source, so with .sv sources we rename the library
if ! ngspice vlnggen -- -GPRESET=1 -GKP=17 -GKI=15 -GN_WORD=491520 -GRANGE_OVR=5 -GCOARSE_OVR=2 \
        --top-module caddis_cosim "$root/rtl/sim/caddis_cosim.sv" "$root"/rtl/*.sv \
        >vlnggen.log 2>&1 || [ ! -f .so ]; then
    echo "FAIL cosim build (log in $out/vlnggen.log)"
    exit 1
fi
mv .so caddis_cosim.so

# The pin order of the d_cosim instance is the order of these generated lists
inputs=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' _obj_dir/inputs.h | tr '\n' ' ')
outputs=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' _obj_dir/outputs.h | tr '\n' ' ')
if [ "$inputs" != "div_clk din " ] || [ "$outputs" != "dout_ext dout " ]; then
    echo "FAIL cosim pin order: inputs '$inputs', outputs '$outputs'"
    exit 1
fi

ngspice -b "$root/tests/rtl/cosim_smoke.cir" >smoke.log 2>&1

# Each measure must have run. With PRESET=1 the enables come with the reset values, and the
# wrapper passes them once the reset has fallen (1.05 ns) and the divider (3 ns) and then the
# reference (10 ns) have had a rising edge, one d_cosim delay later. The last reference edge is
# at 990 ns.
python3 - "$out/smoke.log" <<'PYTHON'
import re
import sys

text = open(sys.argv[1]).read()
values = {}
names = ("en_dco_rise", "range2_level", "range1_level", "range0_level", "coarse1_level",
         "coarse0_level", "ratio0_rise_10", "lor_rise")
for name in names:
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if match is None:
        print(f"FAIL cosim smoke: {name} did not run")
        sys.exit(1)
    values[name] = float(match.group(1))
    print(f"{name} = {values[name]:.4g}")

failures = []
if not 10.3e-9 < values["en_dco_rise"] < 10.5e-9:
    failures.append("en_dco should rise 300 ps after the first reference edge that follows the reset")
levels = [values[f"range{bit}_level"] > 0.9 for bit in (2, 1, 0)]
levels += [values[f"coarse{bit}_level"] > 0.9 for bit in (1, 0)]
if levels != [True, False, True, True, False]:
    failures.append(f"range and coarse pins read {levels}, expected 5 and 2")
if not 990e-9 < values["lor_rise"] < 1051e-9:
    failures.append("lor should rise within 6 reference periods of the last edge")
for failure in failures:
    print(f"FAIL cosim smoke: {failure}")
if failures:
    sys.exit(1)
print("PASS cosim smoke")
PYTHON
