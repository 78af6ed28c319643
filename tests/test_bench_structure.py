"""Bench structure tests: the drawn cells reach every bench."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BENCH_IMPORT = re.compile(r"^\s*(?:from|import)\s+benches\.(\w+)", re.MULTILINE)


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
    """Deck and command sources of every bench of a configuration, with the bench modules they import."""
    data = tomllib.loads((ROOT / config).read_text())
    sources = []
    for bench in data.get("bench", []):
        if "deck" in bench:
            sources.append(ROOT / bench["deck"])
        for key in ("command", "post"):
            for word in bench.get(key, "").split():
                if word.endswith(".py"):
                    sources.append(ROOT / word)

    # Follow the Python that writes decks into the modules it imports
    for source in sources:
        if source.suffix == ".py" and source.is_file():
            for module in BENCH_IMPORT.findall(source.read_text()):
                imported = ROOT / "benches" / f"{module}.py"
                if imported not in sources:
                    sources.append(imported)
    return sources


def offending_lines(text, files, names, python=False, drawn_files=()):
    """Lines that include a child's file or instantiate a child subcircuit.

    Python that writes decks must take every drawn cell from the sign-off
    netlist, so there a line that names a drawn cell's own schematic counts
    too, and the deck lines in its strings are read without their quotes. A
    child's file may still be read for copies of its kit devices.
    """
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("*") or stripped.startswith("#"):
            continue
        lower = stripped.lower()
        if any(name.lower() in lower for name in files) and ".include" in lower:
            found.append(stripped)
            continue
        if python and any(name.lower() in lower for name in drawn_files):
            found.append(stripped)
            continue
        if python:
            lower = re.sub(r"^[rbf]*[\"']", "", lower)
        words = re.findall(r"[\w.]+", lower)
        if words and words[0].startswith("x") and any(name in words[1:] for name in names):
            found.append(stripped)
    return found


def reached_children(cells):
    """Files and subcircuits below the drawn cells that are not drawn cells themselves."""
    files, names = set(), set()
    for schematic in cells.values():
        child_files, child_names = children(schematic)
        files |= child_files
        names |= child_names
    files -= {Path(schematic).name for schematic in cells.values()}
    names -= {cell.lower() for cell in cells}
    return files, names


CONFIGS = ["signoff/therm.toml", "signoff/therm_core.toml", "signoff/therm_analog.toml"]


@pytest.mark.parametrize("config", CONFIGS)
def test_no_bench_includes_a_child_of_a_drawn_cell(config):
    print(f"case: benches of {config} reach drawn cells only through the cells")
    cells = {}
    for listed in CONFIGS:
        cells |= drawn_cells(listed)
    assert cells, "no drawn cell"
    files, names = reached_children(cells)
    drawn_files = {Path(schematic).name for schematic in cells.values()}
    for source in bench_sources(config):
        assert source.is_file(), f"{source} is missing"
        found = offending_lines(source.read_text(), files, names, source.suffix == ".py", drawn_files)
        print(f"  {source.relative_to(ROOT)}: {len(found)} lines reach below a drawn cell")
        assert not found, f"{source.relative_to(ROOT)} reaches a child of a drawn cell: {found[0]}"


def test_offending_lines_finds_include_and_instance():
    print("case: an include of a child file and an instance of a child are found")
    files, names = {"ptat_core.spice"}, {"ptat_core"}
    assert offending_lines(".include analog/ptat_core.spice", files, names)
    assert offending_lines("xcore vdd 0 pg pc ng ngb ptat_core", files, names)
    assert not offending_lines("xdut vdd 0 pg pc ng ng iramp therm_core", files, names)
    assert not offending_lines("* ptat_core is inside therm_core", files, names)


def test_a_drawn_child_of_a_drawn_cell_is_accepted():
    print("case: therm_core and the comparator, drawn and listed, may be used below the drawn top")
    cells = drawn_cells("signoff/therm.toml")
    files, names = reached_children(cells)
    assert {"therm_core", "comparator", "reset_switch", "therm_analog"} <= set(cells)
    assert "therm_core" not in names and "therm_core.spice" not in files
    assert "ptat_core" in names and "ptat_core.spice" in files
    assert not offending_lines("xcore vdd 0 pg pc ng ngb ramp therm_core", files, names)
    assert offending_lines("xcore vdd 0 pg pc ng ngb ptat_core", files, names)


def test_python_that_pastes_a_schematic_is_found():
    print("case: deck-writing Python that reads a drawn cell's schematic, or instantiates a child, is found")
    files, names, drawn = {"startup.spice", "ptat_core.spice"}, {"startup"}, {"therm_analog.spice"}
    pasted = 'text = (ROOT / "analog" / "therm_analog.spice").read_text().splitlines()'
    assert offending_lines(pasted, files, names, True, drawn)
    assert not offending_lines(pasted, files, names, False, drawn)
    assert offending_lines('        f"xstart vdd 0 pg ng startup",', files, names, True, drawn)
    assert offending_lines("    'xstart vdd 0 pg ng startup',", files, names, True, drawn)
    assert offending_lines('    lines.append(f".include {ROOT}/analog/startup.spice")', files, names, True, drawn)
    assert not offending_lines('        "xdut vdd 0 vref osc therm_analog",', files, names, True, drawn)
    assert not offending_lines('CORE = ROOT / "analog" / "ptat_core.spice"', files, names, True, drawn)
    assert not offending_lines("# read therm_analog.spice only through the netlist", files, names, True, drawn)


def test_bench_sources_follow_imported_bench_modules():
    print("case: the trim command's sources include the loop module that writes its decks")
    sources = bench_sources("signoff/therm.toml")
    assert ROOT / "benches" / "trim.py" in sources
    assert ROOT / "benches" / "loop.py" in sources


def test_therm_core_is_drawn_in_both_configurations():
    print("case: therm_core has a layout in the whole-sensor and the core configuration")
    for config in ("signoff/therm.toml", "signoff/therm_core.toml"):
        cells = drawn_cells(config)
        assert "therm_core" in cells, f"therm_core has no layout key in {config}"


def test_the_top_and_its_blocks_are_drawn():
    print("case: the comparator, the reset switch and the top have layouts in the sensor and the analog configuration")
    for config in ("signoff/therm.toml", "signoff/therm_analog.toml"):
        cells = drawn_cells(config)
        for cell in ("comparator", "reset_switch", "therm_analog"):
            assert cell in cells, f"{cell} has no layout key in {config}"


def test_drawn_cells_refuse_a_missing_configuration():
    print("case: a missing configuration fails")
    with pytest.raises(FileNotFoundError):
        drawn_cells("signoff/nokit.toml")
