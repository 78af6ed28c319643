"""Write the degeneration resistor's netlist from the design constants."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.design import DEGENERATION  # noqa: E402

OUT = ROOT / "analog" / "degeneration.spice"
MODELS = {"high_po": "sky130_fd_pr__res_high_po", "generic_po": "sky130_fd_pr__res_generic_po"}


def netlist(segments=DEGENERATION):
    """The subcircuit degeneration (top, bottom, vss): the segments in series, top first."""
    if not segments:
        raise ValueError("no segments")
    lines = [
        "* Degeneration resistor",
        "* Written by analog/degeneration.py from DEGENERATION in model/design.py. Edit those, not this file.",
        "",
        ".subckt degeneration top bottom vss",
    ]
    nets = ["top"] + [f"r{i}" for i in range(1, len(segments))] + ["bottom"]
    high = 0
    for i, segment in enumerate(segments):
        if segment.kind not in MODELS:
            raise ValueError(f"unknown resistor kind {segment.kind!r}")
        ends = f"{nets[i]} {nets[i + 1]}"
        sizes = f"w={segment.width:g} l={segment.length:g}"
        if segment.kind == "high_po":
            high += 1
            lines.append(f"XR{high} {ends} vss {MODELS['high_po']} {sizes}")
        else:
            lines.append(f"XRG{i - high + 1} {ends} {MODELS['generic_po']} {sizes}")
    lines += [".ends degeneration", ""]
    return "\n".join(lines)


def main():
    OUT.write_text(netlist())
    print(f"wrote {OUT.relative_to(ROOT)}: {len(DEGENERATION)} segments")
    return 0


if __name__ == "__main__":
    sys.exit(main())
