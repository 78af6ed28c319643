"""Bench structure tests: the drawn core reaches every bench."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def drawn_cells(config):
    """Cells of a configuration that have a layout, with their schematic files."""
    data = tomllib.loads((ROOT / config).read_text())
    library = data.get("library", {})
    cells = {}
    for cell in library.get("cells", []):
        if library.get("layout"):
            cells[cell] = library.get("schematic", "").format(cell=cell)
    for cell in data.get("cell", []):
        layout = cell.get("layout", library.get("layout", "") if cell["name"] in cells else "")
        if layout:
            cells[cell["name"]] = cell.get("schematic", library.get("schematic", "")).format(cell=cell["name"])
        else:
            cells.pop(cell["name"], None)
    return cells


def children(schematic):
    """Files and subcircuit names that a drawn cell's schematic includes."""
    path = ROOT / schematic
    files, names = set(), set()
    for include in INCLUDE.findall(path.read_text()):
        child = (path.parent / include).resolve()
        files.add(child.name)
        names.update(name.lower() for name in SUBCKT.findall(child.read_text()))
    return files, names


def bench_sources(config):
    """Deck and command sources of every bench of a configuration."""
    data = tomllib.loads((ROOT / config).read_text())
    sources = []
    for bench in data.get("bench", []):
        if "deck" in bench:
            sources.append(ROOT / bench["deck"])
        for key in ("command", "post"):
            for word in bench.get(key, "").split():
                if word.endswith(".py"):
                    sources.append(ROOT / word)
    return sources


def offending_lines(text, files, names):
    """Lines that include a child's file or instantiate a child subcircuit."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("*") or stripped.startswith("#"):
            continue
        lower = stripped.lower()
        if any(name.lower() in lower for name in files) and ".include" in lower:
            found.append(stripped)
            continue
        words = re.findall(r"[\w.]+", lower)
        if words and words[0].startswith("x") and any(name in words[1:] for name in names):
            found.append(stripped)
    return found


CONFIGS = ["signoff/therm.toml", "signoff/therm_core.toml"]


@pytest.mark.parametrize("config", CONFIGS)
def test_no_bench_includes_a_child_of_a_drawn_cell(config):
    print(f"case: benches of {config} reach drawn cells only through the cells")
    cells = drawn_cells("signoff/therm.toml") | drawn_cells("signoff/therm_core.toml")
    assert cells, "no drawn cell"
    files, names = set(), set()
    for schematic in cells.values():
        child_files, child_names = children(schematic)
        files |= child_files
        names |= child_names
    for source in bench_sources(config):
        assert source.is_file(), f"{source} is missing"
        found = offending_lines(source.read_text(), files, names)
        assert not found, f"{source.relative_to(ROOT)} reaches a child of a drawn cell: {found[0]}"


def test_offending_lines_finds_include_and_instance():
    print("case: an include of a child file and an instance of a child are found")
    files, names = {"ptat_core.spice"}, {"ptat_core"}
    assert offending_lines(".include analog/ptat_core.spice", files, names)
    assert offending_lines("xcore vdd 0 pg pc ng ngb ptat_core", files, names)
    assert not offending_lines("xdut vdd 0 pg pc ng ng iramp therm_core", files, names)
    assert not offending_lines("* ptat_core is inside therm_core", files, names)


def test_therm_core_is_drawn_in_both_configurations():
    print("case: therm_core has a layout in the whole-sensor and the core configuration")
    for config in CONFIGS:
        cells = drawn_cells(config)
        assert "therm_core" in cells, f"therm_core has no layout key in {config}"


def test_drawn_cells_refuse_a_missing_configuration():
    print("case: a missing configuration fails")
    with pytest.raises(FileNotFoundError):
        drawn_cells("signoff/nokit.toml")
