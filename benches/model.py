"""Model bench: block runs at the corner, the error and noise model, and one whole-loop run."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import (  # noqa: E402
    MAX_STEP,
    OPTIONS,
    VREF,
    Run,
    core_points,
    cpu_seconds,
    environment,
    latch_nets,
    loop_runs,
    ngspice,
    printed_values,
)
from benches.measure import charge_capacitance, cycle_parts, read_wrdata  # noqa: E402
from model.design import ALPHA, BETA  # noqa: E402
from model.trim import Trim  # noqa: E402
from model.error import (  # noqa: E402
    EMITTER_RATIO,
    FAST_WINDOW,
    FINE_WINDOW,
    BlockPoint,
    Model,
    count_noise,
    edge_jitter,
    sweep,
    thermal_voltage,
    trimmed_error,
    trip_point,
    worst_error,
)

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "analog" / "ptat_core.spice"

TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)
TRIP_TEMP = 110
LOW, HIGH = 1.7, 1.95
LOOP_TEMP = 27

# The first cycle starts from a DC solution and brings the comparator to the state that it
# has after every reset. The next two are the ones measured: after each reset the
# comparator's tail falls with the ramp and takes about 5.5 mV back from it in the first
# 50 ns, which a first cycle from DC misses (its period read 1.0% short at tt), and the
# comparator's loads swap at each reset, so only a pair of cycles holds the mean.
CYCLES = 3
MEASURED = 2
CYCLE_LIMIT = 20e-6

# Noise band at the comparator's stage output, from the fine window's rate up
NOISE_START = 1e3
NOISE_STOP = 10e9

# Resistors of the core: the file, the instance names and the nets at the ends
DEGENERATION = (ROOT / "analog" / "degeneration.spice", re.compile(r"XRG?\d+$", re.IGNORECASE), "top", "bottom")
CASCODE_BIAS = (CORE, re.compile(r"XRB\d+$", re.IGNORECASE), "pg", "pc")
RESISTOR = re.compile(r"^(X\w+)\s+(.*?)\s*(sky130_fd_pr__res_\w+)\s+(.*)$", re.IGNORECASE)


def name(temp, vdd=None):
    label = f"t_{'m' if temp < 0 else ''}{abs(temp)}"
    return label if vdd is None else f"{label}_{str(vdd).replace('.', 'v')}"


def resistor_copy(path, pattern, first, last, prefix):
    """Lines of the core's resistor chain matching pattern, renamed to stand alone.

    Every net gets the prefix and the substrate terminal goes to ground, so the
    copy carries the core's own devices and sizes.
    """
    lines, reached = [], set()
    for line in Path(path).read_text().splitlines():
        match = RESISTOR.match(line.strip())
        if not match or not pattern.match(match.group(1)):
            continue
        instance, nets, model, sizes = match.groups()
        nets = ["0" if net.lower() == "vss" else f"{prefix}_{net}" for net in nets.split()]
        reached.update(nets)
        lines.append(f"{instance}_{prefix} {' '.join(nets)} {model} {sizes}")
    if not lines:
        raise RuntimeError(f"no resistor matching {pattern.pattern} in {Path(path).name}")
    for net in (first, last):
        if f"{prefix}_{net}" not in reached:
            raise RuntimeError(f"the {prefix} chain does not reach {net}")
    return lines


def resistor_deck(header, temps):
    """Deck that prints the resistance of R and of Rb at each temperature."""
    lines = ["Core resistors against temperature", f".include {header}"]
    for prefix, (path, pattern, first, last) in (("deg", DEGENERATION), ("bias", CASCODE_BIAS)):
        lines += resistor_copy(path, pattern, first, last, prefix)
        lines += [f"v{prefix}_top {prefix}_{first} 0 1", f"v{prefix}_end {prefix}_{last} 0 0"]
    lines += ["", ".control", "set num_threads=1"]
    for temp in temps:
        tag = name(temp)
        lines += [
            f"option temp={temp}",
            "op",
            f"let {tag}_deg = 1 / i(vdeg_end)",
            f"let {tag}_bias = 1 / i(vbias_end)",
            f"print {tag}_deg {tag}_bias",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistances(header, folder, temps):
    """{temp: (R, Rb)} in ohms."""
    log = ngspice(resistor_deck(header, temps), folder, "resistors")
    names = [f"{name(temp)}_{part}" for temp in temps for part in ("deg", "bias")]
    values = printed_values(log, names)
    table = {}
    for temp in temps:
        pair = (values[f"{name(temp)}_deg"], values[f"{name(temp)}_bias"])
        if not all(value > 0 for value in pair):
            raise RuntimeError(f"{name(temp)}: resistances {pair} are not positive")
        table[temp] = pair
    return table


def cycle_deck(header, netlist, runs, points):
    """Deck that runs the loop from an empty ramp through CYCLES resets.

    Each run starts from the core-only point with the ramp empty and the reset
    latch cleared, and halts on the falling osc edge that ends its last reset.
    """
    q, qb = latch_nets(netlist)
    lines = [
        "Ramp charge, comparator delay and reset pulse",
        f".include {header}",
        f".include {netlist}",
        f".param vsupply={runs[0].vdd} pg_start=0 pc_start=0 ng_start=0 q_start=0",
        "vsup vdd 0 {vsupply}",
        f"vrefsource vrefs 0 {VREF}",
        "rref vrefs vref 10k",
        "xdut vdd 0 vref osc therm_analog",
        "cosc osc 0 5f",
        "",
        "* Start empty, with the latch cleared",
        ".ic v(xdut.ramp)=0 v(xdut.pg)={pg_start} v(xdut.pc)={pc_start} v(xdut.ng)={ng_start}",
        f".ic v(xdut.{q})=0 v(xdut.{qb})={{q_start}}",
        f".options {OPTIONS}",
        ".options noinit",
        ".save v(osc) v(xdut.ramp) v(vref)",
        "",
        ".control",
        "set num_threads=1",
    ]
    for run in runs:
        point = points[run.name]
        values = {"vsupply": run.vdd, "pg_start": point.pg, "pc_start": point.pc, "ng_start": point.ng,
                  "q_start": run.vdd}
        threshold = run.vdd / 2
        guard = f"{CYCLE_LIMIT * (1 - 1e-6):.9g}"
        lines += [f"alterparam {key}={value:.10g}" for key, value in values.items()]
        lines += [
            "reset",
            f"option temp={run.temp}",
            f"stop when v(osc) > {threshold:.6g}",
            f"tran {MAX_STEP / 10:.6g} {CYCLE_LIMIT:.6g} 0 {MAX_STEP:.6g}",
        ]
        # Halt on each fall, then on the next rise
        for edge in range(2 * CYCLES - 1):
            sign = "<" if edge % 2 == 0 else ">"
            lines += [
                f"if vecmax(time) < {guard}",
                "  delete all",
                f"  stop when v(osc) {sign} {threshold:.6g}",
                "  resume",
                "end",
            ]
        lines += ["delete all", f"wrdata cycle_{run.name}.txt v(osc) v(xdut.ramp) v(vref)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cycles(header, netlist, folder, runs, points):
    """{run name: mean charge, delay and pulse} of the last MEASURED cycles of each run."""
    ngspice(cycle_deck(header, netlist, runs, points), folder, "cycle")
    parts = {}
    for run in runs:
        wave = read_wrdata(Path(folder) / f"cycle_{run.name}.txt", ("osc", "ramp", "reference"))
        try:
            parts[run.name] = cycle_parts(wave["time"], wave["osc"], wave["ramp"], wave["reference"], run.vdd / 2,
                                          MEASURED)
        except ValueError as failure:
            raise RuntimeError(f"{run.name}: {failure}") from None
    return parts


def noise_deck(header, netlist, vdd, temp):
    """Deck that prints the comparator's stage-output noise and gain at its threshold."""
    return "\n".join([
        "Comparator noise at its threshold",
        f".include {header}",
        f".include {netlist}",
        f"vsup vdd 0 {vdd}",
        "xcore vdd 0 pg pc ng ng iramp therm_core",
        "vramp iramp 0 0.25",
        "",
        "* Hold the ramp input at the reference",
        f"vin inp 0 dc {VREF} ac 1",
        f"vrefsource vrefs 0 {VREF}",
        "rref vrefs vref 10k",
        "xcmp vdd 0 pg pc inp vref trip swap swap_b comparator",
        "xload vdd 0 pg trip load_ramp osc swap swap_b reset_switch",
        "xload_cap load_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=43 l=43",
        "",
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
        f"noise v(xcmp.stage) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1",
        "let gain = onoise_spectrum[0] / inoise_spectrum[0]",
        "setplot noise2",
        "let stage_noise = onoise_total",
        "let stage_gain = noise1.gain",
        "print stage_noise stage_gain",
        ".endc",
        ".end",
        "",
    ])


def comparator_noise(header, netlist, folder, vdd, temp):
    """(RMS stage-output noise in V, low-frequency gain from the ramp input).

    ngspice gives onoise_total as an RMS voltage, and both spectra in V/sqrt(Hz).
    """
    log = ngspice(noise_deck(header, netlist, vdd, temp), folder, "noise")
    values = printed_values(log, ["stage_noise", "stage_gain"])
    noise, gain = values["stage_noise"], values["stage_gain"]
    if not (noise > 0 and gain > 1):
        raise RuntimeError(f"comparator noise {noise!r} V and gain {gain!r} are not a working stage")
    return noise, gain


def block_point(run, point, resistance, bias, parts):
    """Block figures of one run: the core's offset and the leg's ratio, the ramp and the delays."""
    core = point.drop / bias
    offset = core * resistance - thermal_voltage(run.temp) * math.log(EMITTER_RATIO)
    cap = charge_capacitance(point.leg, parts["charge"], VREF)
    return BlockPoint(run.temp, offset, point.leg / core, resistance, cap, parts["delay"], parts["pulse"])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist, folder = environment()

    # Run the core alone at every temperature and at both supplies at 27 C
    runs = [Run(name(temp), temp, vdd) for temp in TEMPERATURES]
    supplies = [Run(name(LOOP_TEMP, level), LOOP_TEMP, level) for level in (LOW, HIGH)]
    points = core_points(runs + supplies)
    table = resistances(header, folder, TEMPERATURES)

    # Run the loop through CYCLES resets from an empty ramp at each point
    parts = cycles(header, netlist, folder, runs + supplies, points)
    blocks = {run.name: block_point(run, points[run.name], *table[run.temp], parts[run.name])
              for run in runs + supplies}
    model = Model([blocks[run.name] for run in runs])

    # Print the block figures
    for run in runs + supplies:
        block = blocks[run.name]
        print(f"{run.name}_core_ua = {1e6 * block.leg / block.ratio:.5f}")
        print(f"{run.name}_offset_mv = {1e3 * block.offset:.4f}")
        print(f"{run.name}_leg_ratio = {block.ratio:.6f}")
        print(f"{run.name}_r_kohm = {block.resistance / 1e3:.5f}")
        print(f"{run.name}_cap_pf = {block.cap * 1e12:.5f}")
        print(f"{run.name}_delay_ns = {block.delay * 1e9:.4f}")
        print(f"{run.name}_pulse_ns = {block.pulse * 1e9:.4f}")
        print(f"{run.name}_model_mhz = {1e-6 / block.period:.6f}")

    # Predict the codes, the resolution and the trimmed error
    for temp in TEMPERATURES:
        print(f"code_fast_{name(temp)} = {model.code(temp, FAST_WINDOW):.3f}")
        print(f"code_fine_{name(temp)} = {model.code(temp, FINE_WINDOW):.3f}")
        print(f"error_{name(temp)}_c = {trimmed_error(model.frequency, temp, ALPHA, BETA):.4f}")
        print(f"error_fine_{name(temp)}_c = {trimmed_error(model.frequency, temp, ALPHA, BETA, FINE_WINDOW):.4f}")
    print(f"slope_khz_per_c = {model.slope(LOOP_TEMP) / 1e3:.4f}")
    print(f"lsb_fine_c = {model.lsb(LOOP_TEMP, FINE_WINDOW):.4f}")
    print(f"lsb_fast_c = {model.lsb(LOOP_TEMP, FAST_WINDOW):.4f}")
    at, error = worst_error(model.frequency, sweep(), ALPHA, BETA)
    print(f"trim_error_c = {abs(error):.4f}")
    print(f"trim_error_at_c = {at:.0f}")

    # Shutdown at 110 C from the trim at 0 and 100 C, quantisation of the fast code included
    trim = Trim.from_frequencies(model.frequency(0), model.frequency(100), ALPHA, BETA)
    code, earliest, latest = trip_point(model.frequency, trim, TRIP_TEMP)
    print(f"trip_code_{TRIP_TEMP} = {code}")
    print(f"trip_trim_error_{TRIP_TEMP}_c = {trimmed_error(model.frequency, TRIP_TEMP, ALPHA, BETA):.4f}")
    print(f"trip_earliest_{TRIP_TEMP}_c = {earliest:.4f}")
    print(f"trip_latest_{TRIP_TEMP}_c = {latest:.4f}")
    print(f"trip_error_{TRIP_TEMP}_c = {max(abs(earliest - TRIP_TEMP), abs(latest - TRIP_TEMP)):.4f}")

    # Estimate the comparator jitter and the count noise that it gives
    noise, gain = comparator_noise(header, netlist, folder, vdd, LOOP_TEMP)
    typical = blocks[name(LOOP_TEMP)]
    jitter = edge_jitter(noise, gain, typical.leg / typical.cap)
    print(f"estimate_stage_noise_uv = {noise * 1e6:.3f}")
    print(f"estimate_stage_gain = {gain:.2f}")
    print(f"estimate_jitter_ps = {jitter * 1e12:.3f}")
    spread = {}
    for mode, window in (("fast", FAST_WINDOW), ("fine", FINE_WINDOW)):
        counts = count_noise(jitter, typical.period, window)
        spread[mode] = counts * model.lsb(LOOP_TEMP, window)
        print(f"estimate_noise_{mode}_lsb = {counts:.5f}")
        print(f"estimate_noise_{mode}_c = {spread[mode]:.5f}")

    # Fine mode after the trim, quantisation and three sigma of the noise estimate included
    at, error = worst_error(model.frequency, sweep(), ALPHA, BETA, FINE_WINDOW)
    print(f"trim_fine_error_c = {abs(error) + 3 * spread['fine']:.4f}")
    print(f"trim_fine_error_at_c = {at:.0f}")

    # Shift of the reading from 1.7 V to 1.95 V at 27 C, before trim
    low, high = (blocks[run.name] for run in supplies)
    shift = (1 / high.period - 1 / low.period) / model.slope(LOOP_TEMP)
    print(f"supply_shift_c = {shift:.4f}")
    print(f"cap_change_pct = {100 * (high.cap / low.cap - 1):.4f}")

    # Loop delay at 27 C as a share of the period, on the real ramp
    print(f"loop_delay_pct = {100 * typical.loop_delay / typical.period:.4f}")

    # Compare with one whole-loop run at 27 C
    loop = Run(name(LOOP_TEMP), LOOP_TEMP, vdd)
    measured = loop_runs([loop], folder, "Model bench: whole loop at 27 C", {loop.name: points[loop.name]})
    frequency = measured[loop.name].frequency
    predicted = model.frequency(LOOP_TEMP)
    print(f"loop_mhz = {frequency / 1e6:.6f}")
    print(f"model_mhz = {predicted / 1e6:.6f}")
    print(f"freq_error_signed_pct = {100 * (predicted / frequency - 1):.4f}")
    print(f"freq_error_pct = {100 * abs(predicted / frequency - 1):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
