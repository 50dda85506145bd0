"""Logic figures for sign-off: the Icarus reset test."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def reset_unknowns(log):
    """The count the reset testbench prints; a log without it, or a failed run, is an error."""
    match = re.search(r"^reset_unknowns = (\d+)$", log, re.M)
    if match is None:
        raise ValueError("the reset testbench printed no reset_unknowns line")
    if not re.search(r"^PASS tb_caddis_logic$", log, re.M) and int(match.group(1)) == 0:
        raise ValueError("the reset testbench failed with no unknown output counted")
    return int(match.group(1))


def run_reset_test(folder):
    image = Path(folder) / "tb_caddis_logic"
    sources = [str(ROOT / "tests" / "rtl" / "tb_caddis_logic.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return result.stdout + result.stderr


def main():
    with tempfile.TemporaryDirectory() as folder:
        try:
            count = reset_unknowns(run_reset_test(folder))
        except (subprocess.CalledProcessError, ValueError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
