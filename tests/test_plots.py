"""Datasheet curve generator tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_reads_figures_and_progress(tmp_path):
    print("case: figure lines are read, progress lines skipped")
    log = tmp_path / "command.log"
    log.write_text("running core.sp in /tmp/run\nf_m40_mhz = 1.474\nngspice: loop.sp, run 1 at -40 C, 3.7 us simulated\n"
                   "error_m40_c = -0.25\nngspice: noise.sp, run 1 at 27 C, reference value 131.5\nslope = 5.4e+03\n")
    assert plots.read_figures(log) == {"f_m40_mhz": 1.474, "error_m40_c": -0.25, "slope": 5.4e3}


def test_refuses_garbled_and_missing(tmp_path):
    print("case: an unparsed line, a missing log and a missing temperature fail")
    log = tmp_path / "command.log"
    log.write_text("f_m40_mhz = 1.474\nf_0_mhz = oops\n")
    with pytest.raises(SystemExit):
        plots.read_figures(log)
    log.write_text("f_m40_mhz = 1.474\nngspice: the run stopped\n")
    with pytest.raises(SystemExit):
        plots.read_figures(log)
    with pytest.raises(SystemExit):
        plots.read_figures(tmp_path / "absent.log")
    with pytest.raises(SystemExit):
        plots.series({"f_m40_mhz": 1.0}, "f_{}_mhz", log)


def test_series_order():
    print("case: a series follows the temperatures from -40 C to 125 C")
    figures = {f"f_{plots.tag(temp)}_mhz": float(index) for index, temp in enumerate(plots.TEMPERATURES)}
    assert plots.series(figures, "f_{}_mhz", "log") == list(range(len(plots.TEMPERATURES)))
    assert plots.tag(-40) == "m40" and plots.tag(125) == "125"
