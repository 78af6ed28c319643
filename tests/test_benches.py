"""Bench figure tests."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loop_post, startup_post, trim
from benches.loop import MAX_SPREAD, settled_frequency
from model.design import ALPHA, BETA, TYPICAL_A, TYPICAL_B
from model.trim import period_at

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def oscillator_wave(period, width, stop, step=1e-9, supply=-20e-6):
    """osc pulses of `width` each `period`, a ramp reset by them, a supply current."""
    time = np.arange(0.0, stop, step)
    phase = time % period
    osc = np.where(phase < width, VDD, 0.0)
    ramp = np.where(phase < width, 0.2e-3, 0.5 * (phase - width) / (period - width))
    return {"time": time, "osc": osc, "ramp": ramp, "supply": np.full_like(time, supply)}


def write_wrdata(path, wave):
    columns = []
    for name in ("osc", "ramp", "supply"):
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
    assert float(figures["freq_mhz"]) == pytest.approx(1 / 0.55, rel=1e-4)
    assert float(figures["pulse_ns"]) == pytest.approx(15.0, abs=1.0)
    assert float(figures["residual_mv"]) == pytest.approx(0.2, abs=0.01)
    assert float(figures["analog_uw"]) == pytest.approx(36.0, rel=1e-3)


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
