"""Mismatch split tests: the bench's deck and figures, the finger mapping and the fit."""

import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch_split, split_fit
from benches.split_fit import GROUPS, Regressor, RunError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "split_header.spice"
PLAIN = CASES / "split_cells_plain.spice"
SWAP = CASES / "split_cells_swap.spice"
MAPPING_SCHEMATIC = CASES / "split_mapping_schematic.spice"
MAPPING_EXTRACTED = CASES / "split_mapping_extracted.spice"


def run_bench(netlist, folder, monkeypatch, capsys):
    """Run the bench on a hand-written netlist and return its figures and its ngspice log."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    earlier = capsys.readouterr().out
    assert mismatch_split.main() == 0
    output = capsys.readouterr().out
    print(earlier, end="")
    figures = split_fit.parse_log(output, "bench output")
    return figures, (Path(folder) / "mismatch_split.log").read_text()


# Bench

def test_bench_reads_current_threshold_and_draws(tmp_path, monkeypatch, capsys):
    print("case: plain comparator, known ramp current, threshold and draws, with and without mismatch")
    figures, log = run_bench(PLAIN, tmp_path, monkeypatch, capsys)
    assert figures["swapped"] == 0
    assert figures["ramp_ua"] == pytest.approx(4.04, abs=1e-5)
    assert figures["ramp_nominal_ua"] == pytest.approx(4.0, abs=1e-5)
    assert figures["threshold_mv"] == pytest.approx(501.5, abs=0.01)
    assert figures["threshold_nominal_mv"] == pytest.approx(500.5, abs=0.01)
    assert "sample_plain_threshold" in log and "swap" not in log

    # Each draw against the run without mismatch
    assert figures["delvto_therm_core_x2"] == pytest.approx(-3e-3, abs=1e-9)
    assert figures["head_therm_core_x0"] == pytest.approx(0.05, abs=1e-6)
    assert figures["body_therm_core_x0"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["poly_therm_core_x1"] == pytest.approx(-0.1, abs=1e-6)

    # 1% more current reads about 3.3 C hot, 0.2% more threshold about 0.66 C cold
    expected = mismatch_split.reading_error(4.04e-6, 0.5015, 4.0e-6, 0.5005, 27.0)
    assert figures["reading_c"] == pytest.approx(expected, abs=0.01)
    assert 2.3 < figures["reading_c"] < 3.0
    assert figures["cpu_s"] >= 0


def test_bench_drives_swap_both_ways_and_takes_the_mean(tmp_path, monkeypatch, capsys):
    print("case: comparator with swap ports, thresholds read with swap high and with swap_b high")
    figures, log = run_bench(SWAP, tmp_path, monkeypatch, capsys)
    values = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.endswith("_threshold"):
            values[name] = float(value)
    assert values["sample_swap_threshold"] == pytest.approx(0.5055, abs=1e-5)
    assert values["sample_swap_b_threshold"] == pytest.approx(0.4975, abs=1e-5)
    assert values["nominal_swap_threshold"] == pytest.approx(0.5045, abs=1e-5)
    assert values["nominal_swap_b_threshold"] == pytest.approx(0.4965, abs=1e-5)
    assert figures["swapped"] == 1
    assert figures["threshold_mv"] == pytest.approx(501.5, abs=0.01)
    assert figures["threshold_nominal_mv"] == pytest.approx(500.5, abs=0.01)


def test_swap_deck_drives_each_side_in_turn():
    print("case: the swap deck raises swap with swap_b low, then the reverse, in both runs")
    text, _, swap = mismatch_split.deck("header.spice", "cells.spice", SWAP.read_text(), 1.8, 27.0)
    assert swap
    assert "xcmp vdd 0 pg pc inp vref out swap swap_b comparator" in text
    control = text[text.index(".control"):]
    alters = [line for line in control.splitlines() if line.startswith("alter ")]
    assert alters == ["alter vswap dc = 1.8", "alter vswap_b dc = 0", "alter vswap dc = 0", "alter vswap_b dc = 1.8"] * 2
    plain, _, swap = mismatch_split.deck("header.spice", "cells.spice", PLAIN.read_text(), 1.8, 27.0)
    assert not swap and "alter vswap" not in plain and "xcmp vdd 0 pg pc inp vref out comparator" in plain


def test_sweep_resolves_the_threshold_over_the_span():
    print("case: the first sweep covers at least 60 mV each side, each next one spans the last one's step, the last step is 0.05 mV or less")
    assert mismatch_split.SPAN >= 60e-3
    assert mismatch_split.STEPS[-1] <= 50e-6
    lines = mismatch_split.threshold_lines("sample", "plain", 1.8)
    sweeps = [line for line in lines if line.startswith("dc vinp")]
    assert sweeps[0] == "dc vinp 0.436 0.564 0.008"
    assert sweeps[1:] == ["dc vinp $&sweep_start $&sweep_stop 0.001", "dc vinp $&sweep_start $&sweep_stop 0.000125",
                          "dc vinp $&sweep_start $&sweep_stop 5e-05"]
    assert "let sweep_start = sample_plain_crossing3 - 0.000125" in lines
    assert lines.index("meas dc sample_plain_threshold when v(out)=0.9 cross=1") > lines.index(sweeps[-1])


def test_reading_sensitivity_and_sign():
    print("case: 1% more ramp current reads about 3.3 C hot, 1% more threshold about 3.3 C cold")
    hot = mismatch_split.reading_error(1.01, 0.5, 1.0, 0.5, 27.0)
    cold = mismatch_split.reading_error(1.0, 0.505, 1.0, 0.5, 27.0)
    print(f"  +1% current {hot:+.3f} C, +1% threshold {cold:+.3f} C")
    assert 3.0 < hot < 3.6
    assert -3.6 < cold < -3.0
    assert mismatch_split.reading_error(1.0, 0.5, 1.0, 0.5, 27.0) == pytest.approx(0.0, abs=1e-9)


def test_draw_probes_follow_the_kit_subcircuits():
    print("case: delvto of a MOSFET, head and body of a res_high_po with and without its width in the name")
    netlist = """.subckt therm_core vdd vss pg pc ng ngb iramp
X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a b vss sky130_fd_pr__res_high_po_0p35 l=0.51
X2 a b vss sky130_fd_pr__res_high_po w=0.69 l=1
X3 a b sky130_fd_pr__res_generic_po w=0.4 l=7
X4 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
.subckt comparator vdd vss pg pc inp inn out
X0 out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends
"""
    probes = {draw.name: draw.probe for draw in mismatch_split.draws(netlist)}
    assert probes == {
        "delvto_therm_core_x0": "@m.xcore.x0.msky130_fd_pr__nfet_01v8[delvto]",
        "head_therm_core_x1": "@r.xcore.x1.x0.rhead[resistance]",
        "body_therm_core_x1": "@r.xcore.x1.x0.rbody[resistance]",
        "head_therm_core_x2": "@r.xcore.x2.rhead[resistance]",
        "body_therm_core_x2": "@r.xcore.x2.rbody[resistance]",
        "poly_therm_core_x3": "@r.xcore.x3.rsky130_fd_pr__res_generic_po[resistance]",
        "delvto_comparator_x0": "@m.xcmp.x0.msky130_fd_pr__nfet_01v8_lvt[delvto]",
    }
    with pytest.raises(RuntimeError, match="res_xhigh_po"):
        mismatch_split.draws(netlist.replace("sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_xhigh_po_0p35"))


def test_bench_refuses_unknown_ports_and_a_missing_cell():
    print("case: a comparator with other ports and a netlist without the comparator are refused")
    with pytest.raises(RuntimeError, match="comparator ports"):
        mismatch_split.swapped(PLAIN.read_text().replace("inp inn out\n", "inp inn out enable\n"))
    with pytest.raises(RuntimeError, match="no comparator subcircuit"):
        mismatch_split.swapped(".subckt therm_core vdd vss pg pc ng ngb iramp\n.ends\n")


def test_bench_fails_when_the_comparator_never_trips(tmp_path, monkeypatch, capsys):
    print("case: an output that never crosses vdd/2 fails the run")
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(PLAIN.read_text().replace("v=0.9+0.9*tanh(", "v=0.2+0*tanh("))
    with pytest.raises(RuntimeError, match="ngspice failed|printed no"):
        run_bench(stuck, tmp_path, monkeypatch, capsys)


# Fingers to devices

def test_fingers_map_to_schematic_devices():
    print("case: fingers by type, gate and unordered drain and source; segments by their place in the chain")
    names, fingers = split_fit.map_fingers(MAPPING_EXTRACTED.read_text(), "demo", MAPPING_SCHEMATIC)
    assert names == {
        "x0": "demo/xblock/xm1", "x1": "demo/xblock/xm1", "x2": "demo/xblock/xm2",
        "x3": "demo/xm3", "x4": "demo/xm4", "x5": "demo/dummy x5", "x9": "demo/dummy x9",
        "x6": "demo/xra", "x7": "demo/xrb", "x8": "demo/xrc",
    }
    assert fingers["x0"].width == 4 and fingers["x1"].width == 6


def test_schematic_flattens_as_the_extraction_names_it():
    print("case: xblock/n1 becomes xblock_n1, the ports take the nets of the level above")
    devices = {device.name: device for device in split_fit.flatten(MAPPING_SCHEMATIC, "demo")}
    assert devices["xblock/xm1"].nets == ("mid", "bias", "xblock_n1", "vss")
    assert devices["xblock/xm2"].nets == ("xblock_n1", "bias", "vss", "vss")
    assert devices["xra"].nets == ("bias", "ra", "vss")


def test_unmatched_finger_and_broken_chain_are_refused():
    print("case: a finger on a net of no schematic device, and a chain with a missing segment, are refused")
    text = MAPPING_EXTRACTED.read_text()
    with pytest.raises(RunError, match="finger x3 .* matches no schematic device"):
        split_fit.map_fingers(text.replace("X3 out mid vss", "X3 out bias vss"), "demo", MAPPING_SCHEMATIC)
    with pytest.raises(RunError, match="resistor chain from bias ends at net_7_3"):
        split_fit.map_fingers(text.replace("X7 net_7_3 net_9_3", "X7 net_7_3 net_7_3"), "demo", MAPPING_SCHEMATIC)


def test_finger_draws_are_width_weighted():
    print("case: fingers of 4 and 6 um with 1 and 3 mV make one device shifted by 2.2 mV; like resistor units sum, dummies drop")
    samples = []
    for scale in (1.0, 2.0, -1.0):
        sample = {f"delvto_demo_x{index}": 0.0 for index in range(6)}
        sample.update({"delvto_demo_x0": 1e-3 * scale, "delvto_demo_x1": 3e-3 * scale})
        sample.update({f"{kind}_demo_x{index}": 0.01 * index * scale for kind, index in
                       (("head", 6), ("body", 6), ("head", 7), ("body", 7), ("poly", 8), ("head", 9), ("body", 9))})
        samples.append(sample)
    found = {regressor.name: regressor for regressor in
             split_fit.regressors(MAPPING_EXTRACTED.read_text(), samples, {"demo": MAPPING_SCHEMATIC})}
    assert found["demo/xblock/xm1"].values == pytest.approx([2.2e-3, 4.4e-3, -2.2e-3])
    assert found["demo/res_high_po_0p35 l=0.51 head (2 segments)"].device == "demo/res_high_po_0p35 l=0.51"
    assert found["demo/res_high_po_0p35 l=0.51 head (2 segments)"].values == pytest.approx([0.13, 0.26, -0.13])
    assert found["demo/res_generic_po l=7 poly (1 segments)"].values == pytest.approx([0.08, 0.16, -0.08])
    assert not [name for name in found if "dummy" in name or "x9" in name or "x5" in name]

    # A missing draw and a draw of no device of the netlist are refused
    with pytest.raises(RunError, match="column head_demo_x7 is missing"):
        split_fit.regressors(MAPPING_EXTRACTED.read_text(), [{key: value for key, value in sample.items() if key != "head_demo_x7"}
                                                            for sample in samples], {"demo": MAPPING_SCHEMATIC})
    for sample in samples:
        sample["delvto_demo_x77"] = 0.0
    with pytest.raises(RunError, match="delvto_demo_x77"):
        split_fit.regressors(MAPPING_EXTRACTED.read_text(), samples, {"demo": MAPPING_SCHEMATIC})


def test_resistor_units_sum_only_within_one_instance_model_and_length():
    print("case: R's segments share one column, Rb's and a longer segment keep their own")
    unit = split_fit.Device("x1", "sky130_fd_pr__res_high_po_2p85", ("a", "b", "vss"), 1.0, "0.51")
    longer = split_fit.Device("x2", "sky130_fd_pr__res_high_po_2p85", ("b", "c", "vss"), 1.0, "1.02")
    assert split_fit.unit_key("therm_core/xcore/xr/xr1", unit) == split_fit.unit_key("therm_core/xcore/xr/xr65", unit)
    assert split_fit.unit_key("therm_core/xcore/xr/xr1", unit) != split_fit.unit_key("therm_core/xcore/xr/xr2", longer)
    assert split_fit.unit_key("therm_core/xcore/xrb1", unit) != split_fit.unit_key("therm_core/xcore/xr/xr1", unit)
    assert split_fit.group_of(split_fit.unit_key("therm_core/xcore/xr/xr1", unit)) == "degeneration resistor R"
    assert split_fit.group_of(split_fit.unit_key("therm_core/xcore/xrb1", unit)) == "everything else"


def test_group_table_names_schematic_devices():
    print("case: every key of the group table is a device or an instance of the analog schematics")
    known = set()
    for cell in ("therm_core", "comparator"):
        for device in split_fit.flatten(ROOT / "analog" / f"{cell}.spice", cell):
            parts = f"{cell}/{device.name}".split("/")
            known |= {"/".join(parts[:length]) for length in range(2, len(parts) + 1)}
    assert set(GROUPS) <= known
    assert set(GROUPS.values()) == {"degeneration resistor R", "mirror primaries", "comparator loads", "NMOS pair"}


def test_an_instance_key_takes_every_device_inside_it():
    print("case: a segment inside R's instance falls in R's group, Rb and a pair transistor do not")
    assert split_fit.group_of("therm_core/xcore/xr/xr12") == "degeneration resistor R"
    assert split_fit.group_of("therm_core/xcore/xr") == "degeneration resistor R"
    assert split_fit.group_of("therm_core/xcore/xrb1") == "everything else"
    assert split_fit.group_of("comparator/xinp") == "everything else"
    assert split_fit.group_of("therm_core/xcore/xmn1") == "NMOS pair"


def test_chain_segments_pair_kind_by_kind():
    print("case: the generic segment drawn at the other end of the chain still maps to the schematic's")
    text = MAPPING_EXTRACTED.read_text()
    moved = (text.replace("X6 net_7_3 bias vss sky130_fd_pr__res_high_po_0p35 l=0.51",
                          "X6 net_7_3 bias sky130_fd_pr__res_generic_po w=0.4 l=7")
                 .replace("X8 vss net_9_3 sky130_fd_pr__res_generic_po w=0.4 l=7",
                          "X8 vss net_9_3 vss sky130_fd_pr__res_high_po_0p35 l=0.51"))
    names, _ = split_fit.map_fingers(moved, "demo", MAPPING_SCHEMATIC)
    assert (names["x6"], names["x7"], names["x8"]) == ("demo/xrc", "demo/xra", "demo/xrb")


# Fit

def synthetic(count=300, seed=7):
    generator = np.random.default_rng(seed)
    return generator.normal(size=(count, 3)) * np.array([1e-3, 0.05, 2e-3])


def test_fit_returns_known_coefficients():
    print("case: readings built from known coefficients give them back, with their shares")
    columns = synthetic()
    readings = 0.7 + 2000.0 * columns[:, 0] - 30.0 * columns[:, 1] + 500.0 * columns[:, 2]
    coefficients, terms = split_fit.fit(readings, columns.T)
    assert coefficients == pytest.approx([2000.0, -30.0, 500.0], rel=1e-9)
    assert split_fit.share(terms, [1]) == pytest.approx(30.0 * np.std(columns[:, 1], ddof=1), rel=1e-9)
    assert split_fit.share(terms, [0, 1, 2]) == pytest.approx(np.std(readings, ddof=1), rel=1e-9)


def test_fit_keeps_a_swapped_sign():
    print("case: a coefficient with its sign swapped comes back negative, with the same share")
    columns = synthetic()
    plus, plus_terms = split_fit.fit(2000.0 * columns[:, 0] + 500.0 * columns[:, 2], columns.T)
    minus, minus_terms = split_fit.fit(-2000.0 * columns[:, 0] + 500.0 * columns[:, 2], columns.T)
    assert plus[0] == pytest.approx(2000.0) and minus[0] == pytest.approx(-2000.0)
    assert split_fit.share(minus_terms, [0]) == pytest.approx(split_fit.share(plus_terms, [0]))
    assert (minus_terms[:, 0] == pytest.approx(-plus_terms[:, 0]))


def test_group_shares_do_not_depend_on_order():
    print("case: two groups with unequal shares, given in both orders")
    columns = synthetic()
    readings = 1500.0 * columns[:, 0] + 300.0 * columns[:, 2] - 4.0 * columns[:, 1]
    regressors = [Regressor("loads", "comparator/xload_a", columns[:, 0]),
                  Regressor("pair", "therm_core/xcore/xmn1", columns[:, 2]),
                  Regressor("other", "comparator/xsink", columns[:, 1])]
    forward = split_fit.split(readings, regressors)
    backward = split_fit.split(readings, regressors[::-1])
    assert forward[0] == pytest.approx(backward[0])
    assert forward[0]["comparator loads"] == pytest.approx(1500.0 * np.std(columns[:, 0], ddof=1))
    assert forward[0]["NMOS pair"] == pytest.approx(300.0 * np.std(columns[:, 2], ddof=1))
    assert forward[0]["comparator loads"] > forward[0]["NMOS pair"] > forward[0]["everything else"]
    assert forward[3] == pytest.approx(0.0, abs=1e-9)


def test_fit_refuses_too_few_samples_and_a_flat_column():
    print("case: fewer samples than regressors, and a regressor that does not vary, are refused")
    columns = synthetic(count=3)
    with pytest.raises(RunError, match="3 samples cannot fit 3 regressors"):
        split_fit.fit(columns[:, 0], columns.T)
    columns = synthetic()
    columns[:, 1] = 0.25
    with pytest.raises(RunError, match="regressor 1 does not vary"):
        split_fit.fit(columns[:, 0], columns.T)


# Run folder

def write_run(folder, logs, netlist="* cells\n"):
    for number, text in enumerate(logs, start=1):
        path = Path(folder) / "spec" / "mismatch_split" / f"tt_sample_{number}"
        path.mkdir(parents=True)
        if text is not None:
            (path / "command.log").write_text(text)
        (path / "cells.spice").write_text(netlist)


def sample_log(reading, extra=""):
    return (f"running mismatch_split.sp in /tmp/x\n"
            f"ngspice: mismatch_split.sp, run 1 at 27 C, reference value 0.5\n"
            f"ramp_ua = 3.9\nreading_c = {reading}\n{extra}")


def test_run_folder_reads_every_sample(tmp_path):
    print("case: three samples, progress lines skipped")
    write_run(tmp_path, [sample_log(1.5), sample_log(-2.0), sample_log(0.25)])
    netlist, samples = split_fit.read_run(tmp_path, expected=3)
    assert netlist == "* cells\n"
    assert [sample["reading_c"] for sample in samples] == [1.5, -2.0, 0.25]


def test_run_folder_refuses_a_missing_sample(tmp_path):
    print("case: sample 2 of 3 removed, and a run shorter than asked")
    write_run(tmp_path, [sample_log(1.5), sample_log(-2.0), sample_log(0.25)])
    for path in (tmp_path / "spec" / "mismatch_split" / "tt_sample_2").iterdir():
        path.unlink()
    (tmp_path / "spec" / "mismatch_split" / "tt_sample_2").rmdir()
    with pytest.raises(RunError, match="sample 2 of 3"):
        split_fit.read_run(tmp_path)
    with pytest.raises(RunError, match="does not exist"):
        split_fit.read_run(tmp_path / "nokit")


def test_run_folder_refuses_missing_and_garbled_columns(tmp_path):
    print("case: a column missing in one sample, a value that is not a number, an unparsed line")
    cases = {
        "missing": ([sample_log(1.5), "ramp_ua = 3.9\n"], "column reading_c is missing"),
        "garbled": ([sample_log(1.5), sample_log("1.2.3")], "not a number"),
        "unparsed": ([sample_log(1.5), sample_log(0.5, "reading_c: 0.5\n")], "unparsed line"),
        "nan": ([sample_log(1.5), sample_log("nan")], "reading_c is nan"),
        "no log": ([sample_log(1.5), None], "command.log is missing"),
    }
    for name, (logs, message) in cases.items():
        print(f"  {name}")
        folder = tmp_path / name
        write_run(folder, logs)
        with pytest.raises(RunError, match=message):
            split_fit.read_run(folder)


def test_columns_must_be_the_figures_and_the_draws():
    print("case: a column that is no figure or draw of the netlist, and a missing draw, are refused")
    netlist = PLAIN.read_text()
    figures = {name: 1.0 for name in split_fit.FIGURES}
    draws = {draw.name: 0.01 for draw in mismatch_split.draws(netlist)}
    good = [dict(figures, **draws, reading_c=reading) for reading in (0.5, -0.5)]
    split_fit.check_columns(netlist, good)
    with pytest.raises(RunError, match="delvto_therm_core_x99"):
        split_fit.check_columns(netlist, [dict(sample, delvto_therm_core_x99=0.0) for sample in good])
    with pytest.raises(RunError, match="head_therm_core_x0 is missing"):
        split_fit.check_columns(netlist, [{key: value for key, value in sample.items() if key != "head_therm_core_x0"}
                                          for sample in good])
    with pytest.raises(RunError, match="ramp_nominal_ua differs"):
        split_fit.check_columns(netlist, [good[0], dict(good[1], ramp_nominal_ua=1.1)])


def test_main_fails_on_a_bad_folder(tmp_path, capsys):
    print("case: the command line exits non-zero with its reason on a folder with no run")
    assert split_fit.main([str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


# Configuration and make target

def test_split_configuration_stays_outside_the_sign_off():
    print("case: the split bench has a configuration of its own that no sign-off configuration names")
    data = tomllib.loads((ROOT / "split" / "therm_split.toml").read_text())
    assert data["include"] == "signoff/therm.toml"
    bench, = [bench for bench in data["bench"] if bench["name"] == "mismatch_split"]
    assert bench["command"] == "python3 benches/mismatch_split.py"
    assert bench["cell"] == ["therm_core", "comparator"]
    row, = data["spec"]
    assert row["figure"] == "mismatch_split.reading_c" and row["samples"] >= 2 and row["stretch"]
    for config in (ROOT / "signoff").glob("*.toml"):
        assert "mismatch_split" not in config.read_text(), f"{config.name} names the split bench"


def test_make_target_draws_the_cells_then_samples_then_fits():
    print("case: make -n -B mismatch-split draws the layouts, runs the samples into build/mismatch_split, then fits")
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("IVERILOG", "PYTHON", "PYTHON_EXE", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", "-B", "mismatch-split"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()

    def first(text):
        found = [number for number, line in enumerate(lines) if text in line]
        assert found, f"{text} is not in the dry run"
        return found[0]

    sample = first("signoff sim split/therm_split.toml mismatch_split --corner tt --samples 100 -j 5 --out build/mismatch_split")
    assert first("layout/therm_analog.py") < sample and first("layout/therm_core.py") < sample
    assert first("requirements.txt") < sample < first("benches/split_fit.py build/mismatch_split --samples 100")
