"""Bench figure tests."""

import io
import os
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from benches import loop_post, startup_post, trim
from benches.loop import MAX_SPREAD, settled_frequency
from benches.measure import read_wrdata, rising_edges
from model.design import ALPHA, BETA, TYPICAL_A, TYPICAL_B
from model.trim import period_at

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def oscillator_wave(period, width, stop, step=1e-9, supply=-20e-6):
    """osc pulses of `width` each `period`, a ramp reset by them, a supply current, and a
    load swap that changes a few ns into each pulse."""
    time = np.arange(0.0, stop, step)
    phase = time % period
    osc = np.where(phase < width, VDD, 0.0)
    ramp = np.where(phase < width, 0.2e-3, 0.5 * (phase - width) / (period - width))
    swap = np.where(np.floor((time - 3e-9) / period) % 2 == 1, VDD, 0.0)
    return {"time": time, "osc": osc, "ramp": ramp, "supply": np.full_like(time, supply), "swap": swap}


def write_wrdata(path, wave):
    columns = []
    for name in ("osc", "ramp", "supply", "swap"):
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def test_trim_slope_known_quadratic():
    print("case: slope at 27 C of a known quadratic")
    frequencies = {trim.name(t): 1.5e6 + 4.0e3 * t + 2.0 * t * t for t in (0, 27, 50)}
    assert trim.slope_at(frequencies) == pytest.approx(4.0e3 + 4.0 * 27, rel=1e-9)

    # Halve the slope and swap two points
    halved = {key: 1.5e6 + (value - 1.5e6) / 2 for key, value in frequencies.items()}
    assert trim.slope_at(halved) == pytest.approx(0.5 * trim.slope_at(frequencies), rel=1e-9)
    swapped = dict(frequencies, f_0=frequencies["f_50"], f_50=frequencies["f_0"])
    assert trim.slope_at(swapped) < 0

    # Refuse a missing point
    with pytest.raises(KeyError):
        trim.slope_at({"f_0": 1.5e6, "f_27": 1.6e6})


def test_trim_names_negative_temperatures():
    print("case: figure names of the trim temperatures")
    assert [trim.name(t) for t in (-40, 0, 125)] == ["f_m40", "f_0", "f_125"]


def test_oscillator_figures(tmp_path, capsys):
    print("case: frequency, pulse width, residual and power of a known wave")
    wave = oscillator_wave(period=550e-9, width=15e-9, stop=30e-6)
    write_wrdata(tmp_path / "loop.txt", wave)
    settled, edges, value = loop_post.settled(tmp_path, VDD)
    loop_post.oscillator(settled, edges, value, VDD)
    loop_post.power(settled, edges, value, VDD)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["swap_changes_min"] == "1" and figures["swap_changes_max"] == "1"
    assert float(figures["freq_mhz"]) == pytest.approx(1 / 0.55, rel=1e-4)
    assert float(figures["pulse_ns"]) == pytest.approx(15.0, abs=1.0)
    assert float(figures["residual_mv"]) == pytest.approx(0.2, abs=0.01)
    assert float(figures["analog_uw"]) == pytest.approx(36.0, rel=1e-3)


def test_swap_counted_in_every_period():
    print("case: a swap on every period, one that skips a period, one that changes twice, and one that never does")
    wave = oscillator_wave(period=550e-9, width=15e-9, stop=30e-6)
    edges = rising_edges(wave["time"], wave["osc"], VDD / 2)[10:30]
    assert loop_post.swap_changes(wave, edges, VDD) == (1, 1)

    # Hold the swap over one period, so that two periods read 0 changes, then add a glitch
    held = dict(wave, swap=wave["swap"].copy())
    inside = (wave["time"] > edges[5] + 5e-9) & (wave["time"] < edges[6] + 5e-9)
    held["swap"][inside] = held["swap"][int(np.searchsorted(wave["time"], edges[5]))]
    assert loop_post.swap_changes(held, edges, VDD)[0] == 0
    glitch = dict(wave, swap=wave["swap"].copy())
    glitch["swap"][(wave["time"] > edges[3] + 100e-9) & (wave["time"] < edges[3] + 110e-9)] = VDD - glitch["swap"][
        int(np.searchsorted(wave["time"], edges[3] + 105e-9))]
    assert loop_post.swap_changes(glitch, edges, VDD) == (1, 3)
    stuck = dict(wave, swap=np.zeros_like(wave["time"]))
    assert loop_post.swap_changes(stuck, edges, VDD) == (0, 0)
    with pytest.raises(RuntimeError, match="no whole period"):
        loop_post.swap_changes(wave, edges[:1], VDD)


def test_oscillator_refuses_double_pulse(tmp_path):
    print("case: a spurious reset pulse is refused")
    wave = oscillator_wave(period=550e-9, width=15e-9, stop=30e-6)
    extra = (wave["time"] > 20.1e-6) & (wave["time"] < 20.115e-6)
    wave["osc"][extra] = VDD
    write_wrdata(tmp_path / "loop.txt", wave)
    with pytest.raises(RuntimeError, match="irregular"):
        loop_post.settled(tmp_path, VDD)
    assert MAX_SPREAD < 0.5


def test_settled_frequency_needs_edges():
    print("case: too few oscillator edges")
    wave = oscillator_wave(period=5e-6, width=15e-9, stop=30e-6)
    with pytest.raises(RuntimeError, match="edges"):
        settled_frequency(wave["time"], wave["osc"], VDD, "slow")


def test_startup_final_file(tmp_path, monkeypatch, capsys):
    print("case: start-up final current, settling, missing and garbled input")
    time = np.arange(0.0, 100e-6, 20e-9)
    final = 12e-6
    current = np.where(time < 10e-6, 0.0, final * (1 - np.exp(-(time - 10e-6) / 2e-6)))
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    # Read the known settling time
    (tmp_path / "final.txt").write_text(f"final_a = {final}\n")
    assert startup_post.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(2.0 * np.log(20), rel=0.02)
    assert float(figures["final_ua"]) == pytest.approx(12.0)

    # Refuse a final current outside the running range
    (tmp_path / "final.txt").write_text("final_a = 5e-9\n")
    assert startup_post.main() == 1

    # Refuse a missing or garbled final
    (tmp_path / "final.txt").write_text("final = 1\n")
    with pytest.raises(ValueError, match="no final_a"):
        startup_post.main()
    (tmp_path / "final.txt").unlink()
    with pytest.raises(FileNotFoundError):
        startup_post.main()


def test_typical_constants_read_the_typical_corner():
    print("case: typical constants return 27 C from the model's own period")
    from model.trim import temperature
    period = period_at(27.0, TYPICAL_A, TYPICAL_B, ALPHA, BETA)
    assert temperature(period, TYPICAL_A, TYPICAL_B, ALPHA, BETA) == pytest.approx(27.0, abs=1e-6)
    assert 1.4e6 < 1 / period < 2.1e6


def test_core_loop_return_ratio():
    print("case: the core loop bench's return ratio on a loop of known gain")
    text = (ROOT / "benches" / "core_loop.sp").read_text()
    start = text.index("* Inject a voltage")
    end = text.index("let dc_gain_db")
    formula = text[start:end]

    # A gain of 0.5 from ngb, 1 kOhm out of the driver, 5 kOhm of load: 0.5 * 5 / 6
    deck = "\n".join([
        "Return ratio check",
        "edriver drive 0 ngb 0 0.5",
        "rdriver drive ng 1k",
        "rload ngb 0 5k",
        "vinject ngb ng dc 0 ac 1",
        "iinject 0 ng dc 0 ac 0",
        ".control",
        "set num_threads=1",
        formula.replace("ac dec 20 1 1G", "ac dec 1 1 10"),
        "let loop_real = real(loop[0])",
        'echo "loop_real = $&loop_real"',
        ".endc",
        ".end",
        "",
    ])
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    values = [line for line in result.stdout.splitlines() if line.startswith("loop_real")]
    assert values, result.stdout + result.stderr
    assert float(values[0].split("=")[1]) == pytest.approx(0.5 * 5 / 6, rel=1e-6)


def test_ngspice_failure_words():
    print("case: ngspice failure lines against printed figures")
    from benches.loop import FAILURE
    for line in ("Error: no such variable", "ERROR: fatal error in ngspice",
                 "doAnalyses: TRAN:  Timestep too small", "Error on line 12"):
        assert FAILURE.search(line), line
    for line in ("conversion_error = 0", "error_c = 1.25", "Warning: 1 vector not saved"):
        assert not FAILURE.search(line), line


def test_printed_values():
    print("case: figures read from a run's log, and a missing one")
    from benches.loop import printed_values
    log = "Circuit: x\ncore_low = 12.5\nnoise\ncore_high = 12.75\n"
    assert printed_values(log, ["core_low", "core_high"]) == {"core_low": 12.5, "core_high": 12.75}
    with pytest.raises(RuntimeError, match="printed no core_high"):
        printed_values("core_low = 1\n", ["core_low", "core_high"])


# Whole-loop decks of the command benches

def pulse_deck(control, period="550n", width="15n", source=None):
    """Deck with a pulse source on osc that runs the given control lines."""
    return "\n".join([
        "Edge count check",
        source or f"vosc osc 0 pulse(0 {VDD} 100n 1n 1n {width} {period})",
        "rosc osc 0 1k",
        ".control",
        "set num_threads=1",
        *control,
        "wrdata edges.txt v(osc)",
        ".endc",
        ".end",
        "",
    ])


def run_pulse_deck(tmp_path, control, **pulse):
    (tmp_path / "edges.sp").write_text(pulse_deck(control, **pulse))
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    from benches.loop import FAILURE
    assert result.returncode == 0 and not any(FAILURE.search(line) for line in result.stdout.splitlines())
    wave = read_wrdata(tmp_path / "edges.txt", ["osc"])
    return wave["time"], rising_edges(wave["time"], wave["osc"], VDD / 2)


def test_edge_count_halts_after_enough_edges(tmp_path):
    print("case: the run halts right after the 11th rising edge")
    from benches.loop import edge_count
    time, edges = run_pulse_deck(tmp_path, edge_count(VDD / 2, 11, 40e-6))
    print(f"  {edges.size} edges, stopped at {time[-1] * 1e6:.4f} us")
    assert edges.size == 11
    assert edges[-1] == pytest.approx(100e-9 + 0.5e-9 + 10 * 550e-9, abs=1e-12)
    assert 0 <= time[-1] - edges[-1] < 2e-9


def test_edge_count_ignores_osc_high_at_the_start(tmp_path):
    print("case: osc high at the start is not an edge; the run halts after the 11th true rising edge")
    from benches.loop import edge_count
    source = f"vosc osc 0 pulse({VDD} 0 50n 1n 1n 520n 550n)"
    time, edges = run_pulse_deck(tmp_path, edge_count(VDD / 2, 11, 40e-6), source=source)
    print(f"  {edges.size} edges, first at {edges[0] * 1e9:.2f} ns, stopped at {time[-1] * 1e6:.4f} us")
    assert edges.size == 11
    assert edges[0] == pytest.approx(50e-9 + 1e-9 + 520e-9 + 0.5e-9, abs=1e-12)
    assert 0 <= time[-1] - edges[-1] < 2e-9


def test_edge_count_from_a_later_time(tmp_path):
    print("case: edges before 3 us are not counted")
    from benches.loop import edge_count
    time, edges = run_pulse_deck(tmp_path, edge_count(VDD / 2, 4, 40e-6, count_from=3e-6, uic=True))
    counted = edges[edges > 3e-6]
    print(f"  {edges.size} edges, {counted.size} after 3 us, stopped at {time[-1] * 1e6:.4f} us")
    assert counted.size == 4
    assert edges.size == 4 + np.count_nonzero(100e-9 + 0.5e-9 + np.arange(20) * 550e-9 <= 3e-6)
    assert 0 <= time[-1] - edges[-1] < 2e-9


def test_edge_count_ends_at_its_stop_time(tmp_path):
    print("case: a slow oscillator ends at the stop time with fewer edges, and no error")
    from benches.loop import edge_count
    time, edges = run_pulse_deck(tmp_path, edge_count(VDD / 2, 11, 5e-6), period="2u", width="15n")
    assert edges.size == 3
    assert time[-1] == pytest.approx(5e-6)


# A flat extracted top, as the sign-off netlist holds it, and the schematic top
FLAT_TOP = """* therm_analog
.subckt therm_analog vdd vss vref osc
X0 xrst_q xrst_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 ramp vss 3.7p
.ends
"""
SCHEMATIC_TOP = """.subckt therm_analog vdd vss vref osc
xcore vdd vss pg pc ng ng ramp therm_core
xcmp vdd vss pg pc ramp vref trip comparator
xrst vdd vss pg trip ramp osc reset_switch
.ends therm_analog
"""
CORE_ONLY = """* therm_core
.subckt therm_core vdd vss pg pc ng ngb iramp
X0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.5 l=5
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE_ONLY + FLAT_TOP)
    return str(path)


def loop_runs_for_deck():
    from benches.loop import CorePoint, Run
    runs = [Run("cold", -40.0, 1.7, ramp=10e-6, count_from=28e-6, limit=40e-6), Run("zero", 0.0, 1.7)]
    points = {"zero": CorePoint(1.31, 1.29, 1.15, 11.7e-6, 3.87e-6)}
    return runs, points


def test_loop_deck_starts_each_run_as_asked(cells):
    print("case: a ramped run starts discharged with uic, a run from its point holds pg, pc, ng and the ramp")
    from benches.loop import MAX_STEP, MID_RAMP, loop_deck
    runs, points = loop_runs_for_deck()
    deck = loop_deck("header.spice", cells, runs, points)
    control = deck[deck.index(".control"):]
    cold, zero = control.split("alterparam vsupply=")[1:]
    assert "ramped=1" in cold and "ramp_time=1e-05" in cold and "ramp_start=0\n" in cold
    assert "pg_start=0\n" in cold and " uic" in cold and "option temp=-40" in cold
    assert "if now > 2.8e-05" in cold and f"tran {MAX_STEP / 10:g} 4e-05 0 {MAX_STEP:g} uic" in cold
    assert f"tran {MAX_STEP / 10:g} {runs[1].stop:.9g} 0 {MAX_STEP:g}\n" in zero
    assert "ramped=0" in zero and f"ramp_start={MID_RAMP}" in zero and " uic" not in zero
    assert "pg_start=1.31" in zero and "pc_start=1.29" in zero and "ng_start=1.15" in zero
    assert ".ic v(xdut.pg)={pg_start} v(xdut.pc)={pc_start} v(xdut.ng)={ng_start}" in deck
    assert ".ic v(xdut.ramp)={ramp_start}" in deck

    # The reset latch starts cleared from the operating point, and discharged from the ramp
    assert ".ic v(xdut.xrst_q)=0 v(xdut.xrst_qb)={qb_start}" in deck or ".ic v(xdut.xrst.q)=0 v(xdut.xrst.qb)={qb_start}" in deck
    assert "qb_start=0\n" in cold and "qb_start=1.7\n" in zero
    assert "pwl(0 {vsupply*(1-ramped)} {ramp_time} {vsupply})" in deck
    assert ".options method=gear reltol=1e-4 trtol=1 klu" in deck


def test_loop_deck_half_step_and_refusals(cells):
    print("case: the half step reaches every tran line; a run with no point and no runs are refused")
    from benches.loop import MAX_STEP, Run, loop_deck
    runs, points = loop_runs_for_deck()
    deck = loop_deck("header.spice", cells, runs, points, step=MAX_STEP / 2)
    trans = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert len(trans) == 2
    assert trans[0] == f"tran {MAX_STEP / 20:g} 4e-05 0 {MAX_STEP / 2:g} uic"
    assert trans[1] == f"tran {MAX_STEP / 20:g} {runs[1].stop:.9g} 0 {MAX_STEP / 2:g}"
    assert "vsup vdd 0 {vsupply}" in loop_deck("header.spice", cells, runs[1:], points)
    with pytest.raises(ValueError, match="no core-only point"):
        loop_deck("header.spice", cells, [runs[1], Run("hot", 100.0, 1.7)], points)
    with pytest.raises(ValueError, match="no runs"):
        loop_deck("header.spice", cells, [], points)


def test_whole_loop_decks_take_the_top_from_the_netlist(cells, tmp_path):
    print("case: every whole-loop deck includes the netlist and no schematic, and one without therm_analog fails")
    from benches.convert import conversion_deck
    from benches.loop import loop_deck
    from benches.model import cycle_deck
    runs, points = loop_runs_for_deck()
    zero = {"zero": points["zero"]}
    decks = {
        "loop": loop_deck("header.spice", cells, runs, points),
        "conversion": conversion_deck("header.spice", cells, 27.0, 1.8, points["zero"], 237, 4),
        "cycle": cycle_deck("header.spice", cells, runs[1:], zero),
    }
    for label, deck in decks.items():
        print(f"  {label} deck: {len(deck.splitlines())} lines")
        assert f".include {cells}" in deck
        assert ".subckt" not in deck.lower() and "analog/" not in deck
        assert "xdut vdd 0 vref osc therm_analog" in deck

    # Refuse a netlist that holds the blocks but not the top
    core_only = tmp_path / "core_only.spice"
    core_only.write_text(CORE_ONLY)
    for build in (lambda: loop_deck("header.spice", core_only, runs, points),
                  lambda: conversion_deck("header.spice", core_only, 27.0, 1.8, points["zero"], 237, 4),
                  lambda: cycle_deck("header.spice", core_only, runs[1:], zero)):
        with pytest.raises(RuntimeError, match="holds no therm_analog subcircuit"):
            build()
    with pytest.raises(FileNotFoundError):
        loop_deck("header.spice", tmp_path / "missing.spice", runs, points)


def test_latch_probes_follow_the_flat_extraction(tmp_path):
    print("case: the latch's q is xrst_q in the flat extraction and xrst.q in a schematic top")
    from benches.loop import latch_nets
    from benches.model import cycle_deck
    runs, points = loop_runs_for_deck()
    flat, schematic = tmp_path / "flat.spice", tmp_path / "schematic.spice"
    flat.write_text(FLAT_TOP)
    schematic.write_text(SCHEMATIC_TOP)
    assert latch_nets(flat) == ("xrst_q", "xrst_qb")
    assert latch_nets(schematic) == ("xrst.q", "xrst.qb")
    deck = cycle_deck("header.spice", flat, runs[1:], {"zero": points["zero"]})
    assert ".ic v(xdut.xrst_q)=0 v(xdut.xrst_qb)={q_start}" in deck


def test_core_points_from_log():
    print("case: core-only points read from the op log, an off core and a missing line refused")
    from benches.loop import Run, parse_points
    runs = [Run("low", 27.0, 1.7), Run("high", 27.0, 1.95)]
    log = "\n".join(f"{name}_{net} = {value}" for name, values in
                    (("low", (1.1436, 1.1323, 1.1500, 11.699e-6, 3.8735e-6)),
                     ("high", (1.3934, 1.3820, 1.1503, 11.810e-6, 3.8856e-6)))
                    for net, value in zip(("pg", "pc", "ng", "supply", "leg"), values))
    points = parse_points(log, runs)
    assert points["low"].drop == pytest.approx(1.1436 - 1.1323)
    assert points["high"].leg == pytest.approx(3.8856e-6)
    assert points["high"].drop > points["low"].drop

    # Refuse a core with no current, a gate above its supply, a missing figure
    with pytest.raises(RuntimeError, match="not a running core"):
        parse_points(log.replace("3.8735e-06", "0.0"), runs)
    with pytest.raises(RuntimeError, match="not a running core"):
        parse_points(log.replace("low_pg = 1.1436", "low_pg = 1.75"), runs)
    with pytest.raises(RuntimeError, match="printed no high_ng"):
        parse_points(log.replace("high_ng", "high_nx"), runs)
    with pytest.raises(ValueError):
        parse_points(log.replace("= 1.382", "= 1.38.2"), runs)


def test_run_window_counts_after_start_and_refuses_few_edges():
    print("case: a ramped run's window starts after count_from; too few edges fail")
    from benches.loop import PERIODS, SETTLE_PERIODS, Run, run_window
    wave = oscillator_wave(period=900e-9, width=15e-9, stop=40e-6, step=0.5e-9)
    window = run_window(Run("cold", -40.0, VDD, ramp=10e-6, count_from=28e-6), wave)
    assert window.size == PERIODS + 1
    assert 28e-6 + SETTLE_PERIODS * 900e-9 <= window[0] < 28e-6 + (SETTLE_PERIODS + 1) * 900e-9
    with pytest.raises(RuntimeError, match=f"need {SETTLE_PERIODS + PERIODS + 1}"):
        run_window(Run("cold", -40.0, VDD, ramp=10e-6, count_from=33e-6), wave)


def test_run_window_takes_a_runs_own_settling_and_periods():
    print("case: a run that settles 2 periods and reads 4 opens its window 2 periods in and needs 7 edges")
    from benches.loop import Run, run_window
    wave = oscillator_wave(period=900e-9, width=15e-9, stop=40e-6, step=0.5e-9)
    short = Run("cold", -40.0, VDD, ramp=10e-6, count_from=28e-6, periods=4, settle=2)
    window = run_window(short, wave)
    assert short.edges == 7 and window.size == 5
    assert 28e-6 + 2 * 900e-9 <= window[0] < 28e-6 + 3 * 900e-9
    with pytest.raises(RuntimeError, match="need 7"):
        run_window(Run("cold", -40.0, VDD, ramp=10e-6, count_from=34.5e-6, periods=4, settle=2), wave)


def test_run_window_refuses_a_drifting_period():
    print("case: a run from its operating point whose period still drifts is refused, a settled one passes")
    from benches.loop import MAX_DRIFT, PERIODS, SETTLE_PERIODS, Run, run_window
    time = np.arange(0.0, 12e-6, 0.2e-9)

    # Stretch time so that the period grows by 3 MAX_DRIFT per period
    for growth, drifting in ((3 * MAX_DRIFT, True), (0.1 * MAX_DRIFT / PERIODS, False)):
        cycles = np.log1p(growth * time / 550e-9) / np.log1p(growth) if growth else time / 550e-9
        osc = np.where(cycles % 1.0 < 0.03, VDD, 0.0)
        wave = {"time": time, "osc": osc}
        run = Run("zero", 0.0, VDD)
        if drifting:
            with pytest.raises(RuntimeError, match="drifting"):
                run_window(run, wave)
        else:
            assert run_window(run, wave).size == PERIODS + 1
    assert SETTLE_PERIODS >= 1


# Half-step comparison and the mismatch sample

def test_step_check_compare_known_difference():
    print("case: a finer run 0.01% higher at 100 C reads 0.01% and its C through the local slope")
    from benches import step_check
    reference = {trim.name(t): 1.45e6 + 4.6e3 * t for t in trim.TEMPERATURES}
    finer = dict(reference, f_100=reference["f_100"] * 1.0001)
    rows = {row[0]: row for row in step_check.compare(reference, finer)}
    assert rows[100][3] == pytest.approx(0.01, rel=1e-9)
    assert rows[100][4] == pytest.approx(reference["f_100"] * 1e-4 / 4.6e3, rel=1e-6)
    assert rows[27][3] == 0.0 and rows[27][4] == 0.0

    # Pick the worst in both orders
    from benches.measure import worst_abs
    lower = dict(reference, f_m40=reference["f_m40"] * 0.9998)
    for first, second in ((finer, lower), (lower, finer)):
        merged = dict(first, **{key: value for key, value in second.items() if value != reference[key]})
        worst = worst_abs([row[3] for row in step_check.compare(reference, merged)])
        assert worst == pytest.approx(0.02, rel=1e-9)


def test_step_check_supply_from_header(tmp_path):
    print("case: the corner's supply from a header, and a header without one")
    from benches import step_check
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    assert step_check.supply_of(header) == 1.8
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(RuntimeError, match="one .param vdd"):
        step_check.supply_of(header)


def test_step_check_refuses_a_missing_run(tmp_path):
    print("case: a folder with no trim run fails")
    from benches import step_check
    with pytest.raises(RuntimeError, match="missing"):
        step_check.main([str(tmp_path)])


def test_mc_start_supply_current(tmp_path):
    print("case: mean supply current over the last 2 us, a run cut short and a missing file")
    from benches import mc_start
    time = np.arange(0.0, 10e-6, 1e-9)
    supply = np.where(time < 8e-6, -5e-6, -30e-6)
    columns = []
    for values in (np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), supply):
        columns += [time, values]
    np.savetxt(tmp_path / "cold.txt", np.column_stack(columns))
    assert mc_start.supply_current(tmp_path / "cold.txt") == pytest.approx(30e-6, rel=2e-3)
    np.savetxt(tmp_path / "short.txt", np.column_stack(columns)[:500])
    with pytest.raises(RuntimeError, match="ended after"):
        mc_start.supply_current(tmp_path / "short.txt")
    with pytest.raises(FileNotFoundError):
        mc_start.supply_current(tmp_path / "absent.txt")


def test_run_window_refuses_a_pulse_too_short_for_the_step():
    print("case: a 5 ns reset pulse passes at a 2 ns step and is refused at 3 ns")
    from benches.loop import MIN_PULSE_STEPS, Run, run_window
    wave = oscillator_wave(period=550e-9, width=5e-9, stop=10e-6, step=0.1e-9)
    run = Run("zero", 0.0, VDD)
    assert MIN_PULSE_STEPS == 2
    assert run_window(run, wave, step=2e-9).size > 2
    with pytest.raises(RuntimeError, match="spans fewer than 2 steps of 3 ns"):
        run_window(run, wave, step=3e-9)


def test_mc_start_judges_the_start_and_trims(monkeypatch, tmp_path, capsys, cells):
    print("case: mc_start prints a trimmed error when the cold run oscillates, 0 when it does not")
    from benches import loop, mc_start
    from model.trim import period_at
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    monkeypatch.setattr(mc_start, "environment", lambda: (tmp_path, Path(cells), tmp_path))
    decks = {}
    monkeypatch.setattr(mc_start, "ngspice", lambda deck, folder, name: decks.setdefault(name, deck) and "")
    monkeypatch.setattr(mc_start, "supply_current", lambda path: 30e-6)

    # Give each run the model's own frequency, read back 1 C warm at -40 C from the run at
    # the operating point, and a start run 2% away from it that must not be read
    frequencies = {"start": 1.02 / period_at(-39.0, TYPICAL_A, TYPICAL_B, ALPHA, BETA),
                   "cold": 1 / period_at(-39.0, TYPICAL_A, TYPICAL_B, ALPHA, BETA),
                   "zero": 1 / period_at(0.0, TYPICAL_A, TYPICAL_B, ALPHA, BETA),
                   "hot": 1 / period_at(100.0, TYPICAL_A, TYPICAL_B, ALPHA, BETA)}

    class Result:
        def __init__(self, name):
            self.frequency = frequencies[name]
            self.window = np.cumsum([0.0] + [1 / self.frequency] * 4 + [1.0001 / self.frequency] * 4)

    runs = []

    def read(run, folder, step):
        runs.append(run)
        return Result(run.name)

    monkeypatch.setattr(mc_start, "read_run", read)
    assert mc_start.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["oscillates"] == "1"
    assert float(figures["trimmed_error_c"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["freq_mhz"]) == pytest.approx(frequencies["cold"] / 1e6, rel=1e-6)
    assert float(figures["cold_drift_ppm"]) == pytest.approx(100.0, rel=1e-3)
    assert float(figures["supply_ua"]) == pytest.approx(30.0)

    # Check that only the start is ramped, at loose tolerances in a deck of its own, and that
    # the cold reading starts at its operating point at the benches' own tolerances
    by_name = {run.name: run for run in runs}
    assert by_name["start"].ramp > 0 and by_name["start"].periods % 2 == 0
    assert by_name["cold"].ramp == 0 and by_name["cold"].temp == -40.0
    assert f".options {mc_start.START_OPTIONS}" in decks["start"] and "uic" in decks["start"]
    assert ".options method=gear reltol=1e-4 trtol=1 klu" in decks["loop"] and "uic" not in decks["loop"]

    # A start run with too few edges reads 0 and no trimmed error
    def silent(run, folder, step):
        if run.name == "start":
            raise loop.NoOscillation("start: 2 edges")
        return Result(run.name)

    monkeypatch.setattr(mc_start, "read_run", silent)
    assert mc_start.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["oscillates"] == "0" and "trimmed_error_c" not in figures

    # Any other failure of the cold run is the bench's, not the sample's
    def coarse(run, folder, step):
        raise RuntimeError("cold: reset pulse spans fewer than 2 steps")

    monkeypatch.setattr(mc_start, "read_run", coarse)
    with pytest.raises(RuntimeError, match="fewer than 2 steps"):
        mc_start.main()


def test_mc_error_reads_untrimmed_with_sign(monkeypatch, tmp_path, capsys, cells):
    print("case: mc_error reads the typical constants' temperature, 1 C warm and 2 C cold, and fails without a run")
    from benches import loop, mc_error
    from model.trim import period_at
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(loop, "environment", lambda: (tmp_path, Path(cells), tmp_path))
    monkeypatch.setattr(loop, "ngspice", lambda deck, folder, name: "")

    class Result:
        def __init__(self, temp):
            self.frequency = 1 / period_at(temp, TYPICAL_A, TYPICAL_B, ALPHA, BETA)

    # The sample runs as the typical design would at 28 C and at 25 C
    for temp, expected in ((28.0, 1.0), (25.0, -2.0)):
        monkeypatch.setattr(loop, "read_run", lambda run, folder, step, temp=temp: Result(temp))
        assert mc_error.main() == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(figures["error_c"]) == pytest.approx(expected, abs=1e-3)

    # A sample that does not oscillate fails the run rather than reading a number
    def silent(run, folder, step):
        raise loop.NoOscillation("untrimmed: 2 edges")

    monkeypatch.setattr(loop, "read_run", silent)
    with pytest.raises(loop.NoOscillation):
        mc_error.main()

    # A run that wrote no waveforms fails
    monkeypatch.undo()
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(loop, "environment", lambda: (tmp_path, Path(cells), tmp_path))
    monkeypatch.setattr(loop, "ngspice", lambda deck, folder, name: "")
    with pytest.raises((FileNotFoundError, RuntimeError, OSError)):
        mc_error.main()


# Progress of a running deck

def status(*values):
    """ngspice's status line, redrawn once for each value."""
    return "".join(f" Reference value :  {value:.5e}\r" for value in values).encode()


def analysis(temp):
    return f"\nCircuit: x\n\nDoing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n\n".encode()


def test_progress_reads_run_temperature_and_simulated_time():
    print("case: progress of two runs, a status line split across chunks, redraws on one line")
    from benches.loop import Progress
    stream = io.StringIO()
    progress = Progress("loop.sp", every=0, stream=stream)

    # Ignore the reset ahead of the first run
    progress.feed(b"Reset re-loads circuit x\n" + analysis(0.0))
    progress.feed(status(2.5e-6, 7.5e-6) + b" Reference value :  1.2")
    assert stream.getvalue().splitlines() == ["ngspice: loop.sp, run 1 at 0 C, 7.5 us simulated"]
    progress.feed(b"5000e-05\r")
    assert stream.getvalue().splitlines()[-1] == "ngspice: loop.sp, run 1 at 0 C, 12.5 us simulated"

    # Print nothing for a redraw of the same value
    progress.feed(status(12.5e-6))
    assert len(stream.getvalue().splitlines()) == 2

    # Count a reset after an analysis as the next run
    progress.feed(b"\r\nNo. of Data Rows : 2024005\nReset re-loads circuit x\n" + analysis(-40.0))
    assert len(stream.getvalue().splitlines()) == 2
    progress.feed(status(3.5e-6))
    assert stream.getvalue().splitlines()[-1] == "ngspice: loop.sp, run 2 at -40 C, 3.5 us simulated"


def test_progress_waits_its_interval():
    print("case: no progress line before its interval has passed, one after")
    from benches.loop import Progress
    stream = io.StringIO()
    progress = Progress("loop.sp", every=12, stream=stream)
    progress.feed(analysis(100.0) + status(1e-6, 2e-6))
    assert stream.getvalue() == ""
    start = progress.last
    progress.report(now=start + 11.9)
    assert stream.getvalue() == ""
    progress.report(now=start + 12.0)
    assert stream.getvalue() == "ngspice: loop.sp, run 1 at 100 C, 2.0 us simulated\n"

    # Hold the next value back for another interval
    progress.feed(status(3e-6))
    progress.report(now=start + 23.9)
    assert stream.getvalue().count("\n") == 1
    progress.report(now=start + 24.0)
    assert stream.getvalue().splitlines()[-1].endswith("run 1 at 100 C, 3.0 us simulated")


def test_log_progress_matches_what_the_benches_print():
    print("case: the progress lines that Progress and ngspice() print are those that logs may hold beside figures")
    from benches.loop import LOG_PROGRESS, Progress
    for timed, value in ((True, 3.7e-6), (False, 131.548)):
        progress = Progress("loop.sp", timed=timed, every=0, stream=io.StringIO())
        progress.feed(analysis(-40.0) + status(value))
        assert LOG_PROGRESS.match(progress.line()), progress.line()
    assert LOG_PROGRESS.match("running loop.sp in /tmp/run")
    assert not LOG_PROGRESS.match("error_c = 0.47")
    assert not LOG_PROGRESS.match("ngspice: the run stopped")


def test_progress_of_a_sweep_reads_its_reference_value(cells):
    print("case: a sweep deck prints its reference value, a loop deck its simulated time")
    from benches.loop import SWEEP, Progress, loop_deck
    stream = io.StringIO()
    progress = Progress("noise.sp", timed=False, every=0, stream=stream)
    progress.feed(analysis(27.0) + status(131.548))
    assert stream.getvalue() == "ngspice: noise.sp, run 1 at 27 C, reference value 131.5\n"

    # Tell sweeps from transient decks by their analysis lines
    for line in ("ac dec 20 1 1G", ".dc vin 0 1.8 0.01", "noise v(xcmp.stage) vin dec 20 1 1G", " .AC lin 10 1 10"):
        assert SWEEP.search(f"Sweep\nvin in 0 dc 1.8\n.control\n{line}\n.endc\n"), line
    runs, points = loop_runs_for_deck()
    assert not SWEEP.search(loop_deck("header.spice", cells, runs, points))
    assert not SWEEP.search("Divider\nvin in 0 dc 1.8\nr1 in 0 1k\n.control\nop\n.endc\n")


# ngspice runs through pipes

DIVIDER = """Divider
vin in 0 dc 1.8
r1 in out 1k
r2 out 0 2k
.control
set num_threads=1
op
print v(out)
quit
.endc
.end
"""


def rc_deck(analysis):
    return "\n".join([
        "RC charge",
        "vin in 0 dc 1 ac 1 pulse(0 1 0 1n 1n 50n 100n)",
        "r1 in out 1k",
        "c1 out 0 10p",
        ".control",
        "set num_threads=1",
        analysis,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def write_deck(folder, name, deck):
    from benches.loop import SPICEINIT
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)


def test_run_ngspice_returns_exit_and_output(tmp_path, capsys):
    print("case: a divider's operating point through pipes, exit 0 and its printed value")
    from benches.loop import run_ngspice
    write_deck(tmp_path, "divider.sp", DIVIDER)
    code, output, errors = run_ngspice(tmp_path, "divider.sp", timeout=30)
    assert code == 0, output + errors
    assert "v(out) = 1.2000000000e+00" in output
    assert "ngspice:" not in capsys.readouterr().err


def test_run_ngspice_reports_a_running_tran(tmp_path, monkeypatch, capsys):
    print("case: progress lines of a real 40 us transient at every redraw")
    from benches import loop
    monkeypatch.setattr(loop, "PROGRESS_SECONDS", 0)
    write_deck(tmp_path, "rc.sp", rc_deck("tran 0.1n 40u"))
    code, output, errors = loop.run_ngspice(tmp_path, "rc.sp", timeout=60)
    assert code == 0, output + errors
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith("ngspice:")]
    print(f"  {len(lines)} progress lines, last: {lines[-1] if lines else None}")
    assert lines
    simulated = []
    for line in lines:
        head, time_text = line.rsplit(", ", 1)
        assert head == "ngspice: rc.sp, run 1 at 27 C"
        assert time_text.endswith(" us simulated")
        simulated.append(float(time_text.split()[0]))
    assert simulated == sorted(simulated)
    assert 0 < simulated[0] and simulated[-1] <= 40.0


def test_ngspice_sweep_reports_reference_value(tmp_path, monkeypatch, capsys):
    print("case: a real AC sweep reports its reference value, not simulated time")
    from benches import loop
    monkeypatch.setattr(loop, "PROGRESS_SECONDS", 0)
    log = loop.ngspice(rc_deck("ac dec 80000 1 1G"), tmp_path, "sweep")
    assert "No. of Data Rows" in log and "\r" not in log
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith("ngspice:")]
    print(f"  {len(lines)} progress lines")
    assert lines
    assert all(", reference value " in line and "us simulated" not in line for line in lines)


def test_ngspice_refuses_an_unknown_model(tmp_path):
    print("case: a deck with an unknown model fails and keeps its log")
    from benches.loop import ngspice
    deck = DIVIDER.replace("r2 out 0 2k", "m1 out out 0 0 no_such_model w=1u l=1u")
    with pytest.raises(RuntimeError, match="ngspice failed on"):
        ngspice(deck, tmp_path, "unknown")
    assert "no_such_model" in (tmp_path / "unknown.log").read_text()


def processes_in(folder):
    """Processes whose working folder is folder."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and Path(os.readlink(entry / "cwd")) == folder:
                found.append(entry.name)
        except OSError:
            continue
    return found


def test_run_ngspice_stops_at_its_timeout(tmp_path):
    print("case: a long transient is stopped at a 1 s timeout and its ngspice is gone")
    from benches.loop import run_ngspice
    write_deck(tmp_path, "long.sp", rc_deck("tran 0.1n 10m"))
    start = time.monotonic()
    with pytest.raises(RuntimeError, match="ran past 1 s"):
        run_ngspice(tmp_path, "long.sp", timeout=1)
    elapsed = time.monotonic() - start
    print(f"  raised after {elapsed:.2f} s")
    assert elapsed < 4
    assert not processes_in(tmp_path.resolve())


def test_mc_start_window_fits_the_slowest_oscillation():
    print("case: a start 50 us after the ramp still leaves the start run its window at 0.7 MHz, and not at 0.6 MHz")
    from benches.mc_start import FREQUENCY_RANGE, RAMP, START_FROM, START_LIMIT, START_PERIODS
    from benches.loop import Run
    start = Run("start", -40.0, 1.7, ramp=RAMP, count_from=START_FROM, limit=START_LIMIT, periods=START_PERIODS)
    room = START_LIMIT - RAMP - 50e-6
    print(f"  {room * 1e6:.1f} us after a start at 50 us for {start.edges} edges")
    assert FREQUENCY_RANGE[0] == 0.7e6
    assert start.stop == START_LIMIT
    assert room * FREQUENCY_RANGE[0] >= start.edges
    assert room * 0.6e6 < start.edges + 1
