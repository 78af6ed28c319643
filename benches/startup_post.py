"""Start-up settling figure."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.measure import read_wrdata, settle_time

RAMP_END = 10e-6

# Supply current of therm_core, running, over every corner and crossing
FINAL_RANGE = (6e-6, 30e-6)


def read_final(path):
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "final_a":
            return float(value)
    raise ValueError(f"{path}: no final_a line")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    final = read_final(folder / "final.txt")
    print(f"final_ua = {final * 1e6:.4g}")

    # Refuse a DC solution that is not the running core
    if not FINAL_RANGE[0] <= final <= FINAL_RANGE[1]:
        print(f"startup_post: final {final * 1e6:.3g} uA is outside the running range", file=sys.stderr)
        return 1

    wave = read_wrdata(folder / "startup.txt", ["icore"])
    settle = settle_time(wave["time"], wave["icore"], final, tolerance=0.05, start=RAMP_END)
    print(f"settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
