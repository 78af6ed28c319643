"""Mismatch split: ramp current and comparator threshold of one sample."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import MID_RAMP, cpu_seconds, environment, ngspice, printed_values  # noqa: E402
from model.design import ALPHA, BETA, TYPICAL_A, TYPICAL_B  # noqa: E402
from model.error import VREF  # noqa: E402
from model.trim import period_at, temperature  # noqa: E402

CORE = "therm_core"
COMPARATOR = "comparator"
INSTANCES = {CORE: "xcore", COMPARATOR: "xcmp"}
PORTS = "vdd vss pg pc inp inn out".split()
SWAP_PORTS = ["swap", "swap_b"]

# Threshold search: sweeps of inp about vref, each across the last one's
# crossing and one of its steps either side, so the last resolves 0.05 mV.
# Linear interpolation within the last step resolves far below it. The kit's
# MOSFETs make most points of a DC sweep fall back on gmin stepping, which costs
# about an operating point each, so the search holds to few points.
SPAN = 64e-3
STEPS = (8e-3, 1e-3, 0.125e-3, 0.05e-3)

# The comparator's gates draw no current, so the core's bias must stay where its
# operating point put it. A core that fell to its zero-current state during a
# sweep would leave the comparator unbiased.
MAX_BIAS_MOVE = 1e-3

# Kit devices with a mismatch draw that is read, and those left in the residual
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
HIGH_PO = re.compile(r"sky130_fd_pr__res_high_po(_\d+p\d+)?$")
GENERIC_PO = "sky130_fd_pr__res_generic_po"
UNSPLIT = re.compile(r"sky130_fd_pr__(pnp|npn|cap_mim)\w*$")


@dataclass(frozen=True)
class Draw:
    """One mismatch draw: its printed name and the ngspice expression that reads it."""

    name: str
    probe: str
    kind: str       # "delvto" in V, or a resistor's relative change


def joined_lines(text):
    """Lines of a netlist with each continuation line joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(netlist_text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    ports, body, inside = None, [], False
    for line in joined_lines(netlist_text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", name]:
            ports, inside = [word for word in lowered[2:] if "=" not in word], True
        elif inside and lowered[:1] == [".ends"]:
            return ports, body
        elif inside and words and not line.lstrip().startswith("*"):
            body.append(line.strip())
    raise RuntimeError(f"the netlist holds no {name} subcircuit: list it in the bench's cell key")


def swapped(netlist_text):
    """True for a comparator with the swap ports, False for the plain one."""
    ports, _ = subcircuit(netlist_text, COMPARATOR)
    if ports == PORTS:
        return False
    if ports == PORTS + SWAP_PORTS:
        return True
    raise RuntimeError(f"comparator ports {' '.join(ports)} are neither {' '.join(PORTS)} nor those and {' '.join(SWAP_PORTS)}")


def draws(netlist_text):
    """Every MOSFET's threshold draw and every resistor segment's draws in the core and the comparator."""
    found = []
    for cell, instance in INSTANCES.items():
        _, body = subcircuit(netlist_text, cell)
        for line in body:
            words = line.split()
            name = words[0].lower()

            # Skip wiring and ideal elements, which draw nothing
            if not name.startswith("x"):
                continue
            model = next((word.lower() for word in reversed(words[1:]) if "=" not in word), "")
            path = f"{instance}.{name}"
            label = f"{cell}_{name}"
            if MOSFET.match(model):
                found.append(Draw(f"delvto_{label}", f"@m.{path}.m{model}[delvto]", "delvto"))
            elif match := HIGH_PO.match(model):
                inner = f"{path}.x0" if match.group(1) else path
                found.append(Draw(f"head_{label}", f"@r.{inner}.rhead[resistance]", "resistor"))
                found.append(Draw(f"body_{label}", f"@r.{inner}.rbody[resistance]", "resistor"))
            elif model == GENERIC_PO:
                found.append(Draw(f"poly_{label}", f"@r.{path}.r{GENERIC_PO}[resistance]", "resistor"))
            elif not UNSPLIT.match(model):
                raise RuntimeError(f"{cell}: {words[0]} is a {model}, whose mismatch draws this bench cannot read")
    if not found:
        raise RuntimeError("the netlist holds no device with a mismatch draw")
    return found


def threshold_lines(run, side, vdd):
    """Control lines that find the inp level at which out crosses vdd/2, each sweep finer than the last."""
    label = f"{run}_{side}"
    half = f"{vdd / 2:.6g}"
    lines = [
        f"dc vinp {VREF - SPAN:.6g} {VREF + SPAN:.6g} {STEPS[0]:.6g}",
        f"let {label}_low = v(out)[0]",
        f"let {label}_high = v(out)[length(v(out)) - 1]",
        f"print {label}_low",
        f"print {label}_high",
    ]
    for stage, (wide, step) in enumerate(zip(STEPS, STEPS[1:]), start=1):
        lines += [
            f"meas dc {label}_crossing{stage} when v(out)={half} cross=1",
            f"let sweep_start = {label}_crossing{stage} - {wide:.6g}",
            f"let sweep_stop = {label}_crossing{stage} + {wide:.6g}",
            f"dc vinp $&sweep_start $&sweep_stop {step:.6g}",
        ]
    lines += [
        f"meas dc {label}_threshold when v(out)={half} cross=1",
        f"print {label}_threshold",
        f"let {label}_pg_low = vecmin(v(pg))",
        f"let {label}_pg_high = vecmax(v(pg))",
        f"print {label}_pg_low",
        f"print {label}_pg_high",
    ]
    return lines


def sides(swap):
    """(label, swap level, swap_b level) of each threshold that a run reads."""
    if not swap:
        return [("plain", None, None)]
    return [("swap", 1, 0), ("swap_b", 0, 1)]


def run_lines(run, found, swap, vdd):
    """Operating point, draws and thresholds of one run of the deck."""
    lines = [
        "op",
        f"let {run}_ramp = i(vramp)",
        f"let {run}_pg = v(pg)",
        f"let {run}_pc = v(pc)",
        *(f"print {run}_{net}" for net in ("ramp", "pg", "pc")),
    ]
    for index, draw in enumerate(found):
        lines += [f"let {run}_draw{index} = {draw.probe}", f"print {run}_draw{index}"]
    for side, swap_level, swap_b_level in sides(swap):
        if swap_level is not None:
            lines += [f"alter vswap dc = {swap_level * vdd:.6g}", f"alter vswap_b dc = {swap_b_level * vdd:.6g}"]
        lines += threshold_lines(run, side, vdd)
    return lines


def deck(header, netlist, netlist_text, vdd, temp):
    """Deck of the core and the comparator: the sample's run, then the same circuit without mismatch."""
    swap = swapped(netlist_text)
    found = draws(netlist_text)
    comparator = f"{INSTANCES[COMPARATOR]} vdd 0 pg pc inp vref out" + " swap swap_b" * swap + f" {COMPARATOR}"
    lines = [
        "Mismatch split: ramp current and comparator threshold",
        f".include {header}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd}",
        "",
        "* Core with the ramp held at mid-ramp",
        f"{INSTANCES[CORE]} vdd 0 pg pc ng ng iramp {CORE}",
        f"vramp iramp 0 {MID_RAMP}",
        "",
        f"* Comparator on the core's bias, its reference {VREF} V through 10 kOhm",
        f"vrefsource vrefs 0 {VREF}",
        "rref vrefs vref 10k",
        f"vinp inp 0 {VREF}",
        comparator,
    ]
    if swap:
        lines += ["vswap swap 0 0", "vswap_b swap_b 0 0"]
    lines += ["", ".control", "set num_threads=1", f"option temp={temp}"]
    lines += run_lines("sample", found, swap, vdd)

    # Turn the kit's mismatch off for the nominal run
    lines += ["alterparam MC_MM_SWITCH=0", "reset", f"option temp={temp}"]
    lines += run_lines("nominal", found, swap, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), found, swap


def names(found, swap):
    """Every value that the deck prints."""
    wanted = []
    for run in ("sample", "nominal"):
        wanted += [f"{run}_{net}" for net in ("ramp", "pg", "pc")]
        wanted += [f"{run}_draw{index}" for index in range(len(found))]
        for side, _, _ in sides(swap):
            wanted += [f"{run}_{side}_{word}" for word in ("low", "high", "threshold", "pg_low", "pg_high")]
    return wanted


def parse(log, found, swap, vdd):
    """Ramp current, mean threshold and draws of the sample and of the nominal run."""
    values = printed_values(log, names(found, swap))
    result = {}
    for run in ("sample", "nominal"):
        ramp, pg, pc = (values[f"{run}_{net}"] for net in ("ramp", "pg", "pc"))
        if not (ramp > 0 and 0 < pc < pg < vdd):
            raise RuntimeError(f"{run}: the core is not running (ramp current {ramp:.4g} A, pg {pg:.4g} V, pc {pc:.4g} V)")
        thresholds = []
        for side, _, _ in sides(swap):
            low, high = values[f"{run}_{side}_low"], values[f"{run}_{side}_high"]
            if not (low < vdd / 2 < high):
                raise RuntimeError(f"{run}, {side}: out goes from {low:.3g} V to {high:.3g} V as inp rises, "
                                   "not from low to high")
            moved = max(abs(values[f"{run}_{side}_pg_{end}"] - pg) for end in ("low", "high"))
            if moved > MAX_BIAS_MOVE:
                raise RuntimeError(f"{run}, {side}: pg moved by {moved * 1e3:.3g} mV from its operating point during the sweep")
            thresholds.append(values[f"{run}_{side}_threshold"])
        result[run] = (ramp, sum(thresholds) / len(thresholds), [values[f"{run}_draw{index}"] for index in range(len(found))])
    return result


def reading_error(ramp, threshold, ramp_reference, threshold_reference, temp):
    """Reading error in C of a loop whose charge time scales with threshold over ramp current."""
    typical = period_at(temp, TYPICAL_A, TYPICAL_B, ALPHA, BETA)
    period = (typical - TYPICAL_B) * (threshold / threshold_reference) * (ramp_reference / ramp) + TYPICAL_B
    return temperature(period, TYPICAL_A, TYPICAL_B, ALPHA, BETA) - temp


def draw_values(found, sampled, nominal):
    """Each draw against the nominal run: the threshold shift in V, or the relative change of a resistor."""
    values = {}
    for draw, value, reference in zip(found, sampled, nominal):
        if draw.kind == "delvto":
            values[draw.name] = value - reference
        elif reference > 0:
            values[draw.name] = value / reference - 1
        else:
            raise RuntimeError(f"{draw.name}: nominal resistance {reference!r}")
    if not any(values.values()):
        raise RuntimeError("no draw differs from the nominal run, so the kit's mismatch did not act")
    return values


def main():
    header, netlist, folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Run the sample and the nominal circuit in one deck
    text, found, swap = deck(header, netlist, Path(netlist).read_text(), vdd, temp)
    log = ngspice(text, folder, "mismatch_split")
    result = parse(log, found, swap, vdd)
    ramp, threshold, sampled = result["sample"]
    ramp_nominal, threshold_nominal, nominal = result["nominal"]

    # Read the sample against the nominal run
    error = reading_error(ramp, threshold, ramp_nominal, threshold_nominal, temp)
    print(f"ramp_ua = {ramp * 1e6:.6f}")
    print(f"threshold_mv = {threshold * 1e3:.5f}")
    print(f"ramp_nominal_ua = {ramp_nominal * 1e6:.6f}")
    print(f"threshold_nominal_mv = {threshold_nominal * 1e3:.5f}")
    print(f"swapped = {int(swap)}")
    for name, value in draw_values(found, sampled, nominal).items():
        print(f"{name} = {value:.6e}")
    print(f"reading_c = {error:.5f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
