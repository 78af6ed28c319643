"""Crossing-corner runs of each block's shortest bench."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/therm_crossings.toml"
BENCHES = ("headroom", "comparator_delay", "osc")
CORNERS = ("ss_cold_fast_rc", "ff_hot_1v7_slow_rc", "ss_hot_1v7", "ff_cold_1v95")
OUT = Path("build/crossings")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """Every "name = number" line that the bench's runs printed."""
    lines = []
    for log in sorted(folder.glob("spec/*/*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                lines.append(f"{match.group(1)} = {match.group(2)}")
    return lines


def run(job):
    bench, corner = job
    folder = OUT / f"{bench}_{corner}"
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
        capture_output=True, text=True,
    )
    print(f"crossings: {bench} at {corner} exit {result.returncode}", flush=True)
    text = result.stdout + result.stderr + "\n".join(figures(folder))
    return bench, corner, result.returncode, text


def main():
    jobs = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(run, jobs))

    # Keep every run's whole output, failures too
    OUT.mkdir(parents=True, exist_ok=True)
    failed = 0
    with (OUT / "summary.txt").open("w") as summary:
        for bench, corner, code, text in results:
            failed += code != 0
            summary.write(f"## {bench} at {corner}, exit {code}\n{text}\n")
    print(f"crossings: {len(results) - failed} runs finished, {failed} failed; see {OUT / 'summary.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
