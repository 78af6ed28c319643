"""Makefile dry runs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUTS = ["layout/therm_core.py", "layout/comparator.py", "layout/reset_switch.py", "layout/therm_analog.py"]
SIMULATION = {
    "convert": "signoff sim signoff/therm.toml convert",
    "crossings": "crossings/run.py",
    "step-check": "signoff sim signoff/therm.toml trim",
}

# Tool overrides and a calling make's flags would change what a dry run prints
OVERRIDES = ("IVERILOG", "PYTHON", "PYTHON_EXE", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")


@pytest.fixture(scope="module")
def checkout(tmp_path_factory):
    """Copy of the tracked files of the work tree, with no build folder."""
    folder = tmp_path_factory.mktemp("checkout")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if not source.exists():
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    return folder


def dry_run(folder, target):
    environment = {name: value for name, value in os.environ.items() if name not in OVERRIDES}
    result = subprocess.run(["make", "-n", target], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_makefile_runs_nothing_while_parsed():
    print("case: no $(shell) or != assignment in the Makefile, so a dry run starts no tool")
    text = (ROOT / "Makefile").read_text()
    assert "$(shell" not in text and "${shell" not in text
    assert not re.search(r"^\s*[\w.-]+\s*!=", text, re.MULTILINE)


def test_readme_commands_are_make_targets():
    print("case: the README's two commands are convert and test")
    readme = (ROOT / "README.md").read_text()
    commands = re.findall(r"^```\n(make \S+)\n```", readme, re.MULTILINE)
    assert commands == ["make convert", "make test"]


@pytest.mark.parametrize("target", ["convert", "crossings", "step-check"])
def test_simulating_target_draws_the_top_first(checkout, target):
    print(f"case: make -n {target} on a fresh checkout draws the core, the comparator, the reset switch and the top before it simulates")
    output = dry_run(checkout, target)
    lines = output.splitlines()
    simulated = [number for number, line in enumerate(lines) if SIMULATION[target] in line]
    assert simulated, output
    for script in LAYOUTS:
        drawn = [number for number, line in enumerate(lines) if script in line]
        print(f"  {script} on line {drawn[:1]}, simulation on line {simulated[:1]}")
        assert drawn and drawn[0] < simulated[0], f"{script} is not run before the simulation"
    assert "requirements.txt" in output
    assert not (checkout / "build").exists()


def test_top_is_drawn_after_its_blocks(checkout):
    print("case: make -n layout draws the top's three cells before the top")
    lines = dry_run(checkout, "layout").splitlines()
    order = [next(number for number, line in enumerate(lines) if script in line) for script in LAYOUTS]
    assert order[3] > max(order[:3]), lines


def test_convert_builds_the_counter_first(checkout):
    print("case: make -n convert on a fresh checkout compiles the d_cosim counter before it simulates")
    lines = dry_run(checkout, "convert").splitlines()
    compiled = [number for number, line in enumerate(lines) if line.startswith("iverilog ")]
    simulated = [number for number, line in enumerate(lines) if SIMULATION["convert"] in line]
    assert compiled and simulated
    assert compiled[0] < simulated[0]
    assert "build/rtl/therm_ctrl_cosim.vvp" in lines[compiled[0]]


@pytest.mark.parametrize("target, drawn", [("signoff", True), ("pytest", False)])
def test_signoff_and_tests_build_what_they_need(checkout, target, drawn):
    print(f"case: make -n {target} on a fresh checkout compiles the counter and draws {'the' if drawn else 'no'} layout")
    output = dry_run(checkout, target)
    assert re.search(r"^iverilog .*therm_ctrl_cosim\.vvp", output, re.MULTILINE), output
    for script in LAYOUTS:
        assert (script in output) == drawn, script
    assert not (checkout / "build").exists()
