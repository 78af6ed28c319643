"""Conversion control tests."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from benches import convert
from benches.loop import Watch, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "therm_ctrl.sv"
VVP = ROOT / "build" / "rtl" / "therm_ctrl_cosim.vvp"
DECK = CASES / "cosim_counter.sp"
BENCH = ROOT / "benches" / "logic_tb.sv"

TIMEOUT_S = 600


def progress(capsys, msg):
    """Print a progress line even while pytest captures output."""
    with capsys.disabled():
        print(f"[therm_ctrl] {msg}", flush=True)


def run(cmd, cwd, timeout=TIMEOUT_S):
    """Run a command, return (returncode, stdout + stderr)."""
    exe = shutil.which(cmd[0])
    assert exe is not None, f"{cmd[0]} not found on PATH"
    proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)
    return proc.returncode, proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def cosim_vvp():
    """Build the d_cosim model with the project's Makefile."""
    rc, out = run(["make", "-C", str(ROOT), "rtl"], cwd=ROOT)
    assert rc == 0, f"make rtl failed:\n{out}"
    assert VVP.is_file(), f"make rtl did not produce {VVP.relative_to(ROOT)}"
    return VVP


def deck_text(counter, tosc, trip=None, stop=None):
    """The cosim deck with its counter, oscillator period, trip code and stop time set."""
    text = DECK.read_text()
    assert "@VVP@" in text
    text = text.replace("@VVP@", counter)
    text, n = re.subn(r"^\.param tosc = .*$", f".param tosc = {tosc}", text,
                      flags=re.M)
    assert n == 1, "deck has no '.param tosc' line"
    if trip is not None:
        text, n = re.subn(r"^\.param trip = .*$", f".param trip = {trip}", text, flags=re.M)
        assert n == 1, "deck has no '.param trip' line"
    if stop is not None:
        text, n = re.subn(r"^tran 20n 160u$", f"tran 20n {stop}", text, flags=re.M)
        assert n == 1, "deck has no 'tran 20n 160u' line"
    return text


def figures_of(out):
    """The deck's printed count, done_seen, error and hot."""
    figures = {}
    for name in ("count", "done_seen", "error", "hot"):
        m = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", out, re.M)
        assert m, f"ngspice printed no '{name} = N':\n{out}"
        figures[name] = float(m.group(1))
    return figures


def run_deck(tmp_path, vvp, tosc, trip=None):
    """Run the cosim deck with oscillator period tosc; return its figures."""
    assert vvp.is_file(), f"missing {vvp}"

    # Place the counter as the convert bench does
    text = deck_text(convert.place_counter(tmp_path), tosc, trip)
    deck = tmp_path / "cosim_counter.sp"
    deck.write_text(text)
    t0 = time.monotonic()
    rc, out = run(["ngspice", "-b", str(deck)], cwd=tmp_path)
    elapsed = time.monotonic() - t0
    assert rc == 0, f"ngspice failed (rc {rc}):\n{out}"
    # ngspice carries on with an unconnected device when the co-simulator
    # does not load; its figures are then meaningless.
    for bad in ("mismatched XSPICE/co-simulator", "Unable to open input file",
                "Icarus shim failed", "Error:"):
        assert bad not in out, f"co-simulation failed ({bad!r}):\n{out}"
    return figures_of(out), elapsed


@pytest.mark.parametrize("mhz, lo, hi", [
    (2.0, 255, 257),    # 128 us * 2.0 MHz = 256
    (1.3, 166, 167),    # 128 us * 1.3 MHz = 166.4
])
def test_cosim_count(cosim_vvp, tmp_path, capsys, mhz, lo, hi):
    tosc = f"{1e3 / mhz:.4f}n"
    progress(capsys, f"cosim deck, osc {mhz} MHz (period {tosc})")
    fig, elapsed = run_deck(tmp_path, cosim_vvp, tosc)
    progress(capsys, f"  count = {fig['count']:.0f}, done_seen = "
                     f"{fig['done_seen']:.0f}, error = {fig['error']:.0f}, "
                     f"{elapsed:.2f} s")
    assert fig["done_seen"] == 1
    assert fig["error"] == 0
    assert lo <= fig["count"] <= hi


def test_cosim_stuck_osc(cosim_vvp, tmp_path, capsys):
    # a 1 s period: the oscillator input rises once and stays high
    progress(capsys, "cosim deck, oscillator stuck high")
    fig, elapsed = run_deck(tmp_path, cosim_vvp, "1")
    progress(capsys, f"  count = {fig['count']:.0f}, done_seen = "
                     f"{fig['done_seen']:.0f}, error = {fig['error']:.0f}, "
                     f"{elapsed:.2f} s")
    assert fig["done_seen"] == 1
    assert fig["error"] == 1
    assert fig["count"] == 0
    assert fig["hot"] == 1


@pytest.mark.parametrize("trip, hot", [(256, 1), (257, 0)])
def test_cosim_hot(cosim_vvp, tmp_path, capsys, trip, hot):
    # 2.0 MHz gives exactly 256 counts at this phase
    progress(capsys, f"cosim deck, osc 2.0 MHz, trip {trip}")
    fig, elapsed = run_deck(tmp_path, cosim_vvp, "500.0000n", trip)
    progress(capsys, f"  count = {fig['count']:.0f}, hot = {fig['hot']:.0f}, {elapsed:.2f} s")
    assert fig["count"] == 256
    assert fig["hot"] == hot


def test_cosim_loads_in_a_folder_with_capitals(cosim_vvp, tmp_path, capsys):
    folder = tmp_path / "Labrum Therm" / "Convert"
    progress(capsys, f"cosim deck through run_ngspice, counter placed in {folder}")
    counter = convert.place_counter(folder)
    assert counter == counter.lower()
    (folder / "cosim.sp").write_text(deck_text(counter, "500.0000n"))
    start = time.monotonic()
    code, output, errors = run_ngspice(folder, "cosim.sp", timeout=TIMEOUT_S, fatal=convert.COSIM_FAILURES)
    assert code == 0, output + errors
    fig = figures_of(output)
    progress(capsys, f"  count = {fig['count']:.0f}, done_seen = {fig['done_seen']:.0f}, "
                     f"error = {fig['error']:.0f}, {time.monotonic() - start:.2f} s")
    assert fig["count"] == 256
    assert fig["done_seen"] == 1
    assert fig["error"] == 0


def ngspice_in(folder):
    """Processes whose working folder is folder."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and Path(os.readlink(entry / "cwd")) == folder:
                found.append(entry.name)
        except OSError:
            continue
    return found


@pytest.mark.parametrize("case", ["missing", "capitals"])
def test_cosim_that_does_not_load_stops_at_once(cosim_vvp, tmp_path, capsys, case):
    folder = (tmp_path / "LabrumTherm" / "Convert").resolve()
    folder.mkdir(parents=True)
    if case == "missing":
        counter = convert.COUNTER
    else:
        counter = str(folder / convert.place_counter(folder))
    progress(capsys, f"cosim deck with a 100 ms transient, counter {case}: {counter}")

    # Run a transient that takes minutes in full, and give up on it well before
    (folder / "cosim.sp").write_text(deck_text(counter, "500.0000n", stop="100m"))
    start = time.monotonic()
    with pytest.raises(RuntimeError) as failure:
        run_ngspice(folder, "cosim.sp", timeout=30, fatal=convert.COSIM_FAILURES)
    elapsed = time.monotonic() - start
    progress(capsys, f"  raised after {elapsed:.2f} s: {failure.value}")
    assert re.search(r"Unable to open input file|mismatched XSPICE/co-simulator input counts", str(failure.value))
    assert "ngspice stopped on" in str(failure.value)
    assert elapsed < 10
    assert not ngspice_in(folder)


def test_place_counter_refuses_a_missing_build(tmp_path, monkeypatch, capsys):
    progress(capsys, "placing a counter that was never compiled")
    monkeypatch.setattr(convert, "VVP", tmp_path / "build" / "rtl" / "therm_ctrl_cosim.vvp")
    with pytest.raises(RuntimeError, match="is missing; run make first"):
        convert.place_counter(tmp_path / "Run")
    assert not (tmp_path / "Run" / convert.COUNTER).exists()


def test_watch_finds_a_fatal_line_on_either_pipe(capsys):
    progress(capsys, "watch: a warning split across chunks, on stderr, after a redrawn status line")
    warnings = ("Unable to open input file", "mismatched XSPICE/co-simulator input counts")
    watch = Watch(warnings)
    assert watch.feed(1, b"Reference value :  1e-06\rInstance: acounter   Message: Warning: mismatched XSPICE") is None
    assert watch.feed(1, b"/co-simulator input counts: 22/0.\n") == \
        "Instance: acounter   Message: Warning: mismatched XSPICE/co-simulator input counts: 22/0."
    assert watch.feed(2, b"/tmp/caps/therm_ctrl_cosim.vvp: Unable to open input file.\n") == \
        "/tmp/caps/therm_ctrl_cosim.vvp: Unable to open input file."

    # Clean lines and an empty list pass
    assert watch.feed(1, b"count = 256\nerror = 0\n") is None
    assert watch.feed(2, b"Unable to open") is None
    assert Watch(()).feed(2, b"x.vvp: Unable to open input file.\n") is None


def test_icarus_bench(tmp_path, capsys):
    progress(capsys, "Icarus bench: compiling")
    vvp = tmp_path / "therm_ctrl_tb.vvp"
    rc, out = run(["iverilog", "-g2012", "-o", str(vvp), str(BENCH),
                   str(RTL)], cwd=ROOT)
    assert rc == 0, f"iverilog failed:\n{out}"
    assert vvp.is_file()
    progress(capsys, "Icarus bench: running")
    rc, out = run(["vvp", "-n", str(vvp)], cwd=tmp_path)
    for line in out.splitlines():
        if line.startswith(("case ", "FAIL", "failures", "unknown_outputs")) or "passed" in line:
            progress(capsys, "  " + line)
    assert rc == 0, f"vvp failed (rc {rc}):\n{out}"
    m = re.search(r"^(\d+) passed, (\d+) failed\s*$", out, re.M)
    assert m, f"bench printed no summary:\n{out}"
    passed, failed = int(m.group(1)), int(m.group(2))
    assert failed == 0, "\n".join(l for l in out.splitlines()
                                  if l.startswith("FAIL"))
    assert passed > 0
    m = re.search(r"^unknown_outputs = (\d+)\s*$", out, re.M)
    assert m and int(m.group(1)) == 0, "unknown outputs after reset"


def test_yosys_no_latch(tmp_path, capsys):
    progress(capsys, "yosys: synthesis, no latch")
    script = (f"read_slang {RTL}; synth -top therm_ctrl; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr "
              "t:$_DLATCH* t:$_SR_*; "
              "select -assert-min 1 t:$_DFF*; "
              f"tee -o {tmp_path / 'stat.txt'} stat")
    rc, out = run(["yosys", "-q", "-p", script], cwd=ROOT)
    assert rc == 0, f"yosys failed:\n{out}"
    stat = (tmp_path / "stat.txt").read_text()
    m = re.search(r"^\s+(\d+) cells\s*$", stat, re.M)
    assert m, stat
    progress(capsys, f"  {m.group(1)} cells, no latch")


@pytest.mark.parametrize("placed", [True, False])
def test_counter_check_in_a_folder_with_capitals(cosim_vvp, tmp_path, capsys, placed):
    folder = tmp_path / "Labrum Therm" / "Convert"
    folder.mkdir(parents=True)
    if placed:
        convert.place_counter(folder)
    progress(capsys, f"the convert bench's counter check in {folder}, counter {'placed' if placed else 'missing'}")
    (folder / "counter.sp").write_text(convert.counter_check_deck())
    start = time.monotonic()
    if placed:
        code, output, errors = run_ngspice(folder, "counter.sp", timeout=60, fatal=convert.COSIM_FAILURES)
        assert code == 0, output + errors
        assert "Data Rows" in output
    else:
        with pytest.raises(RuntimeError, match="Unable to open input file|mismatched XSPICE"):
            run_ngspice(folder, "counter.sp", timeout=60, fatal=convert.COSIM_FAILURES)
    progress(capsys, f"  {time.monotonic() - start:.2f} s")
    assert time.monotonic() - start < 10

