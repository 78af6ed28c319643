"""Split of the untrimmed reading's spread by device."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.loop import LOG_PROGRESS  # noqa: E402
from benches.mismatch_split import GENERIC_PO, HIGH_PO, INSTANCES, MOSFET, draws, joined_lines, subcircuit  # noqa: E402

BENCH = "mismatch_split"
READING = "reading_c"
FIGURES = ("ramp_ua", "threshold_mv", "ramp_nominal_ua", "threshold_nominal_mv", "swapped", READING, "cpu_s")
NOMINAL = ("ramp_nominal_ua", "threshold_nominal_mv")
DRAWS = {"mosfet": ("delvto",), "high_po": ("head", "body"), "generic_po": ("poly",)}
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
LARGEST = 8

# Groups of the untrimmed spread, by schematic device
# A key that names an instance of a subcircuit takes every device inside it.
OTHERS = "everything else"
GROUPS = {
    "therm_core/xcore/xr": "degeneration resistor R",
    "therm_core/xcore/xmp1": "mirror primaries",
    "therm_core/xcore/xmp2": "mirror primaries",
    "therm_core/xleg/xmp5": "mirror primaries",
    "comparator/xload_a": "comparator loads",
    "comparator/xload_b": "comparator loads",
    "therm_core/xcore/xmn1": "NMOS pair",
    "therm_core/xcore/xmn2": "NMOS pair",
}


class RunError(RuntimeError):
    """A run folder, netlist or schematic that the fit cannot use."""


@dataclass(frozen=True)
class Device:
    """A kit device: its name, model, terminal nets, width times multiplier and drawn length."""

    name: str
    model: str
    nets: tuple
    width: float
    length: str = ""


@dataclass(frozen=True)
class Regressor:
    """One column of the fit: a draw, or a MOSFET's width-weighted threshold shift, and its device."""

    name: str
    device: str
    values: np.ndarray


# Run folder

def parse_log(text, where):
    """Figures of one sample's command log; refuse any other line or a value that is not a finite number."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or LOG_PROGRESS.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise RunError(f"{where}: unparsed line {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise RunError(f"{where}: {name} has the value {word!r}, which is not a number") from None
        if not np.isfinite(value):
            raise RunError(f"{where}: {name} is {word}")
        if name in values:
            raise RunError(f"{where}: {name} is printed twice")
        values[name] = value
    return values


def sample_folders(folder, expected=None):
    """The sample folders of the bench's run, in order; refuse a gap, a second corner or a short run."""
    base = Path(folder) / "spec" / BENCH
    if not base.is_dir():
        raise RunError(f"{base} does not exist: is {folder} the --out folder of a signoff sim run of {BENCH}?")
    found = {}
    for path in base.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if not match:
            raise RunError(f"{path} is not a mismatch sample's folder (run with --samples)")
        found.setdefault(match.group(1), {})[int(match.group(2))] = path
    if len(found) != 1:
        raise RunError(f"{base} holds {len(found)} corners ({', '.join(sorted(found)) or 'none'}); the fit takes one")
    corner, numbered = found.popitem()
    missing = sorted(set(range(1, max(numbered) + 1)) - set(numbered))
    if missing:
        raise RunError(f"{base}: sample {missing[0]} of {max(numbered)} at {corner} is missing")
    if expected is not None and len(numbered) != expected:
        raise RunError(f"{base} holds {len(numbered)} samples, not {expected}")
    return [numbered[number] for number in sorted(numbered)]


def read_run(folder, expected=None):
    """The netlist and each sample's figures; every sample must print the same names."""
    folders = sample_folders(folder, expected)
    netlist, samples = None, []
    for path in folders:
        log, cells = path / "command.log", path / "cells.spice"
        for needed in (log, cells):
            if not needed.is_file():
                raise RunError(f"{needed} is missing")
        text = cells.read_text()
        if netlist is None:
            netlist = text
        elif text != netlist:
            raise RunError(f"{cells} differs from the first sample's netlist")
        samples.append(parse_log(log.read_text(), str(log)))
    names = set(samples[0])
    for path, values in zip(folders, samples):
        if set(values) != names:
            lost = sorted(names - set(values)) or sorted(set(values) - names)
            raise RunError(f"{path}: column {lost[0]} is missing here or in {folders[0].name}")
    return netlist, samples


def check_columns(netlist, samples):
    """Refuse a run whose columns are not exactly the bench's figures and the netlist's draws."""
    expected = set(FIGURES) | {draw.name for draw in draws(netlist)}
    printed = set(samples[0])
    if missing := sorted(expected - printed):
        raise RunError(f"column {missing[0]} is missing from every sample")
    if unknown := sorted(printed - expected):
        raise RunError(f"column {unknown[0]} is neither a figure of {BENCH} nor a draw of the netlist")
    for name in NOMINAL:
        values = [sample[name] for sample in samples]
        if max(values) - min(values) > 1e-6 * abs(values[0]):
            raise RunError(f"{name} differs between samples ({min(values):.7g} to {max(values):.7g}), "
                           "so the runs without mismatch were not the same circuit")


# Netlists

def instance(line):
    """(name, nets, model, parameters) of an X line, without its trailing $ comment."""
    words = line.split(" $")[0].split()
    positional = [word.lower() for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if not positional:
        raise RunError(f"{line!r} names no subcircuit")
    return words[0].lower(), tuple(positional[:-1]), positional[-1], parameters


def number(word):
    """A SPICE number, with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnumk])?\w*", word.lower())
    if not match:
        raise RunError(f"{word!r} is not a number")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def width(parameters, model):
    """Width times multiplier of a MOSFET; 1 for other devices."""
    if not MOSFET.match(model):
        return 1.0
    if "w" not in parameters:
        raise RunError(f"a {model} has no w")
    value = number(parameters["w"])
    for key in ("m", "mult"):
        if key in parameters:
            value *= number(parameters[key])
    return value


def subcircuits(path, found=None):
    """{name: (ports, body)} of a schematic file and the files that it includes."""
    path = Path(path)
    found = {} if found is None else found
    if not path.is_file():
        raise RunError(f"schematic {path} is missing")
    lines = joined_lines(path.read_text())
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".include":
            subcircuits(path.parent / words[1].strip("\"'"), found)
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = subcircuit(path.read_text(), name)
    return found


def flatten(path, cell):
    """Kit devices of a schematic cell, hierarchy flattened as the extraction names it (xcore/x1 becomes xcore_x1)."""
    known = subcircuits(path)
    if cell not in known:
        raise RunError(f"{path} defines no {cell}")
    devices = []

    def walk(name, path, nets):
        ports, body = known[name]
        if len(ports) != len(nets):
            raise RunError(f"{name} has {len(ports)} ports and is placed with {len(nets)}")
        mapping = dict(zip(ports, nets))
        for line in body:
            if not line.lower().startswith("x"):
                continue
            label, terminals, model, parameters = instance(line)
            outer = tuple(mapping.get(net, "_".join(path + [net])) for net in terminals)
            if model in known:
                walk(model, path + [label], outer)
            else:
                devices.append(Device("/".join(path + [label]), model, outer, width(parameters, model)))

    ports, _ = known[cell]
    walk(cell, [], tuple(ports))
    return devices


def extracted(netlist, cell):
    """Kit devices of a flat extracted cell."""
    devices = []
    for line in subcircuit(netlist, cell)[1]:
        if line.lower().startswith("x"):
            label, nets, model, parameters = instance(line)
            devices.append(Device(label, model, nets, width(parameters, model), parameters.get("l", "")))
    return devices


# Fingers to devices

def kind(model):
    if MOSFET.match(model):
        return "mosfet"
    if HIGH_PO.match(model):
        return "high_po"
    if model == GENERIC_PO:
        return "generic_po"
    return ""


def dummy(device):
    """A MOSFET with drain, gate and source on one net, or a resistor with both ends on one."""
    if kind(device.model) == "mosfet":
        return len(set(device.nets[:3])) == 1
    return len(set(device.nets[:2])) == 1


def mosfet_key(device):
    drain, gate, source = device.nets[:3]
    return device.model, gate, frozenset((drain, source))


def chains(resistors, anchors):
    """Series chains of resistors between anchor nets: {(end, end): [resistor, ...] from the first end}."""
    touching = {}
    for resistor in resistors:
        for net in resistor.nets[:2]:
            touching.setdefault(net, []).append(resistor)
    found, used = {}, set()
    for start in sorted((resistor for resistor in resistors if set(resistor.nets[:2]) & anchors), key=lambda one: one.name):
        if start.name in used:
            continue
        net = next(net for net in start.nets[:2] if net in anchors)
        first, chain, current = net, [], start
        while True:
            chain.append(current)
            used.add(current.name)
            net = current.nets[1] if current.nets[0] == net else current.nets[0]
            if net in anchors:
                break
            following = [other for other in touching[net] if other.name != current.name]
            if not following:
                raise RunError(f"the resistor chain from {first} ends at {net}, a net that the schematic does not name")
            if len(following) > 1:
                raise RunError(f"resistor net {net} joins {len(following) + 1} resistors, not a series chain")
            current = following[0]
        ends = tuple(sorted((first, net)))
        if first != ends[0]:
            chain.reverse()
        if ends in found:
            raise RunError(f"two resistor chains join {ends[0]} and {ends[1]}, so their segments cannot be told apart")
        found[ends] = chain
    if loose := [resistor.name for resistor in resistors if resistor.name not in used]:
        raise RunError(f"resistor {loose[0]} reaches no named net")
    return found


def map_fingers(netlist, cell, schematic):
    """{extracted instance: schematic device name, qualified by the cell}.

    A MOSFET finger is matched by its device type, gate and unordered drain and
    source; a resistor segment by its place in the series chain between nets
    that both netlists name. A dummy is its own device.
    """
    drawn = extracted(netlist, cell)
    designed = flatten(schematic, cell)
    names = {}

    # Map the MOSFET fingers
    keys = {}
    for device in designed:
        if kind(device.model) == "mosfet":
            keys.setdefault(mosfet_key(device), []).append(device.name)
    for finger in drawn:
        if kind(finger.model) != "mosfet":
            continue
        if dummy(finger):
            names[finger.name] = f"{cell}/dummy {finger.name}"
            continue
        matches = keys.get(mosfet_key(finger), [])
        if len(matches) != 1:
            drain, gate, source = finger.nets[:3]
            what = "no schematic device" if not matches else f"{len(matches)} schematic devices ({', '.join(matches)})"
            raise RunError(f"{cell}: finger {finger.name} ({finger.model}, drain {drain}, gate {gate}, source {source}) matches {what}")
        names[finger.name] = f"{cell}/{matches[0]}"

    # Map the resistor segments along their chains
    segments = [device for device in drawn if kind(device.model) in ("high_po", "generic_po")]
    for segment in segments:
        if dummy(segment):
            names[segment.name] = f"{cell}/dummy {segment.name}"
    resistors = [device for device in designed if kind(device.model) in ("high_po", "generic_po")]
    live = [segment for segment in segments if not dummy(segment)]
    nets_drawn = {net for device in drawn for net in device.nets}
    nets_designed = {net for device in designed for net in device.nets}
    anchors = nets_drawn & nets_designed
    drawn_chains, designed_chains = chains(live, anchors), chains(resistors, anchors)
    if set(drawn_chains) != set(designed_chains):
        odd = sorted(set(drawn_chains) ^ set(designed_chains))[0]
        raise RunError(f"{cell}: the resistor chain from {odd[0]} to {odd[1]} is in only one of the netlists")
    # The layout may place a chain's segments in another order, so pair them kind by kind
    for ends, chain in drawn_chains.items():
        design = designed_chains[ends]
        if sorted(kind(one.model) for one in chain) != sorted(kind(one.model) for one in design):
            raise RunError(f"{cell}: the resistor chain from {ends[0]} to {ends[1]} has other segments than the schematic's")
        for segment_kind in ("high_po", "generic_po"):
            pairs = zip([one for one in chain if kind(one.model) == segment_kind],
                        [one for one in design if kind(one.model) == segment_kind])
            for segment, device in pairs:
                names[segment.name] = f"{cell}/{device.name}"

    # Every schematic device with a draw must have a finger
    placed = set(names.values())
    for device in designed:
        if kind(device.model) and f"{cell}/{device.name}" not in placed:
            raise RunError(f"{cell}: schematic device {device.name} has no finger in the extraction")
    return names, {device.name: device for device in drawn}


def unit_key(device, finger):
    """The set of like resistor segments that one column sums: same group instance, model and length.

    The reading follows a resistor chain's total, so the draws of identical
    units in one instance enter it with one coefficient, and their sum is
    the column. Segments of another model or length keep columns of their own.
    """
    parent = group_key(device) or device.rsplit("/", 1)[0]
    return f"{parent}/{finger.model.removeprefix('sky130_fd_pr__')} l={finger.length}"


def regressors(netlist, samples, schematics):
    """Columns of the fit: each MOSFET device's width-weighted threshold shift and the summed draws of like resistor units."""
    found, used = [], set()
    for cell, schematic in schematics.items():
        names, fingers = map_fingers(netlist, cell, schematic)
        shifts, sums = {}, {}
        for finger, device in names.items():
            for draw_kind in DRAWS[kind(fingers[finger].model)]:
                column = f"{draw_kind}_{cell}_{finger}"
                if column not in samples[0]:
                    raise RunError(f"column {column} is missing")
                used.add(column)

                # A dummy's terminals share one net, so its draw reaches nothing
                if device.startswith(f"{cell}/dummy "):
                    continue
                values = np.array([sample[column] for sample in samples])
                if draw_kind == "delvto":
                    total, weight = shifts.get(device, (0.0, 0.0))
                    shifts[device] = (total + fingers[finger].width * values, weight + fingers[finger].width)
                else:
                    key = (unit_key(device, fingers[finger]), draw_kind)
                    total, count = sums.get(key, (0.0, 0))
                    sums[key] = (total + values, count + 1)
        found += [Regressor(device, device, total / weight) for device, (total, weight) in shifts.items()]
        found += [Regressor(f"{unit} {draw_kind} ({count} segments)", unit, total)
                  for (unit, draw_kind), (total, count) in sums.items()]
    prefixes = {draw_kind for kinds in DRAWS.values() for draw_kind in kinds}
    printed = {name for name in samples[0] if name.split("_")[0] in prefixes}
    if unmapped := sorted(printed - used):
        raise RunError(f"draw {unmapped[0]} belongs to no device of the netlist's cells")
    return found


# Fit

def fit(readings, columns, names=None):
    """Least squares of the readings on the columns with an intercept.

    Returns the coefficients in the columns' own units and each column's
    fitted term about its mean, one row a sample.
    """
    readings = np.asarray(readings, dtype=float)
    matrix = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    samples, count = matrix.shape
    names = names or [f"regressor {index}" for index in range(count)]
    if samples < count + 1:
        raise RunError(f"{samples} samples cannot fit {count} regressors and an intercept")
    spread = matrix.std(axis=0)
    if (flat := np.flatnonzero(spread == 0)).size:
        raise RunError(f"{names[flat[0]]} does not vary over the samples, so the kit's mismatch did not reach it")

    # Scale each column to unit spread for the solver's conditioning
    scaled = (matrix - matrix.mean(axis=0)) / spread
    system = np.column_stack([np.ones(samples), scaled])
    solution, _, rank, _ = np.linalg.lstsq(system, readings, rcond=None)
    if rank < count + 1:
        raise RunError(f"the regressors are linearly dependent (rank {rank} of {count + 1})")
    return solution[1:] / spread, scaled * solution[1:]


def share(terms, members):
    """Standard deviation over the samples of the sum of these columns' fitted terms."""
    if not members:
        return 0.0
    return float(np.std(terms[:, members].sum(axis=1), ddof=1))


def group_key(device):
    """The group table's key for a device: its own name or that of an instance above it."""
    parts = device.split("/")
    for length in range(len(parts), 0, -1):
        if "/".join(parts[:length]) in GROUPS:
            return "/".join(parts[:length])
    return None


def group_of(device):
    key = group_key(device)
    return GROUPS[key] if key else OTHERS


def split(readings, found):
    """{group: sigma}, {device: sigma}, the fit's sigma and its residual sigma, in C."""
    _, terms = fit(readings, [regressor.values for regressor in found], [regressor.name for regressor in found])
    groups = {}
    devices = {}
    for index, regressor in enumerate(found):
        groups.setdefault(group_of(regressor.device), []).append(index)
        devices.setdefault(regressor.device, []).append(index)
    fitted = terms.sum(axis=1)
    residual = np.asarray(readings) - np.mean(readings) - fitted
    return ({name: share(terms, members) for name, members in groups.items()},
            {name: share(terms, members) for name, members in devices.items()},
            float(np.std(fitted, ddof=1)), float(np.std(residual, ddof=1)))


def check_groups(found):
    """Refuse a group table that names a device the design no longer has."""
    keys = {group_key(regressor.device) for regressor in found}
    if absent := sorted(set(GROUPS) - keys):
        raise RunError(f"the group table names {absent[0]}, which is no device or instance of the schematics")


def report(folder, readings, found, stream=sys.stdout):
    check_groups(found)
    groups, devices, total, residual = split(readings, found)
    order = list(dict.fromkeys(GROUPS.values())) + [OTHERS]
    members = {name: sorted(device for device in GROUPS if GROUPS[device] == name) for name in order}
    print(f"Untrimmed reading error at 27 C against the same circuit without mismatch: {len(readings)} samples "
          f"in {folder}, {len(found)} regressors", file=stream)
    print(f"samples: mean {np.mean(readings):+.3f} C, sigma {np.std(readings, ddof=1):.3f} C", file=stream)
    print(f"fit: sigma {total:.3f} C, residual sigma {residual:.3f} C", file=stream)
    print("", file=stream)
    print("| Group | Devices | Sigma (C) |", file=stream)
    print("|---|---|---|", file=stream)
    for name in order:
        counts = {key: sum(group_key(regressor.device) == key for regressor in found) for key in members[name]}
        listed = ", ".join(key.split("/")[-1] + f" ({counts[key]} draws)" * (counts[key] > 1) for key in members[name])
        print(f"| {name} | {listed or 'the rest'} | {groups.get(name, 0.0):.2f} |", file=stream)
    print(f"| fit total | | {total:.2f} |", file=stream)
    print(f"| samples | | {np.std(readings, ddof=1):.2f} |", file=stream)
    print("", file=stream)
    print("| Device | Group | Sigma (C) |", file=stream)
    print("|---|---|---|", file=stream)
    for name, sigma in sorted(devices.items(), key=lambda item: -item[1])[:LARGEST]:
        print(f"| {name} | {group_of(name)} | {sigma:.2f} |", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the untrimmed reading's spread of a mismatch_split run by device.")
    parser.add_argument("folder", help="the --out folder of signoff sim split/therm_split.toml mismatch_split")
    parser.add_argument("--samples", type=int, help="the number of samples that the run must hold")
    args = parser.parse_args(argv)
    try:
        netlist, samples = read_run(args.folder, args.samples)
        check_columns(netlist, samples)
        schematics = {cell: ROOT / "analog" / f"{cell}.spice" for cell in INSTANCES}
        found = regressors(netlist, samples, schematics)
        report(args.folder, [sample[READING] for sample in samples], found)
    except RuntimeError as error:
        print(f"split_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
