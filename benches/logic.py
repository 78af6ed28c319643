"""Logic bench: the self-checking Icarus testbench of the conversion control."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "rtl" / "therm_ctrl.sv"]
FIGURES = ("failures", "unknown_outputs")


def main():
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "logic_tb.vvp"

        # Compile and run the testbench
        print("logic: compiling the testbench", file=sys.stderr, flush=True)
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True, timeout=300)
        print("logic: running the testbench", file=sys.stderr, flush=True)
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600, check=True)

    # Relay the two figures, which must both be printed
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", result.stdout, re.M)
        if len(found) != 1:
            print(f"logic: the testbench printed {len(found)} '{name}' lines", file=sys.stderr)
            return 1
        print(f"{name} = {found[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
