"""Convert bench: one fast conversion with the counter in d_cosim, trimmed at 0 and 100 C."""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import (
    MAX_STEP,
    MID_RAMP,
    ROOT,
    VREF,
    Run,
    core_points,
    cpu_seconds,
    environment,
    loop_runs,
    ngspice,
    printed_values,
    top_body,
)
from model.design import ALPHA, BETA
from model.trim import FAST_WINDOW, HYST_BITS, TRIP_BITS, Trim

VVP = ROOT / "build" / "rtl" / "therm_ctrl_cosim.vvp"

# ngspice lowercases the whole .model line, sim_args included, so an absolute
# path with a capital is not found. The counter is copied into the run folder
# under this lower-case name, which the shim opens from ngspice's working folder.
COUNTER = "therm_ctrl_cosim.vvp"

# Warnings with which ngspice runs on after the counter failed to load
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator input counts")

RESET_RELEASE = 3e-6
START = 5.2e-6
STOP = START + 145e-6
BITS = 13

# The conversion deck runs at reltol 1e-3. Its figure is a whole count in a
# 128 us window, where one count is 0.3% to 0.7% of the frequency, and the
# frequencies that it is read against come from loop runs at reltol 1e-4. At tt
# the count (229) and the error (0.2202 C) matched a run at reltol 1e-4, which
# simulated the conversion about 1.7 times more slowly (scratch runs side by side).
CONVERSION_OPTIONS = "method=gear reltol=1e-3 trtol=1 klu"

# Hysteresis programmed beside trip. The first conversion after reset finds hot
# low, so only trip decides it, but every bit of the vector is driven.
HYSTERESIS = 4


def levels(name, value, width):
    """Constant digital inputs for a register, most significant bit first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{name} = {value} does not fit {width} bits")
    nodes, lines = [], []
    for bit in reversed(range(width)):
        nodes.append(f"d_{name}{bit}")
        level = "high" if value >> bit & 1 else "low"
        lines.append(f"a{name}{bit} d_{name}{bit} {level}")
    return nodes, lines


def conversion_deck(header, netlist, temp, vdd, point, trip, hysteresis):
    count_bits = " ".join(f"d_c{bit}" for bit in reversed(range(BITS)))
    count_nodes = " ".join(f"c{bit}" for bit in reversed(range(BITS)))
    weights = "\n".join(f"let count = count + {2 ** bit} * (v(c{bit})[last] gt 0.5)" for bit in range(BITS))
    trip_nodes, trip_lines = levels("trip", trip, TRIP_BITS)
    hyst_nodes, hyst_lines = levels("hyst", hysteresis, HYST_BITS)
    registers = "\n".join(trip_lines + hyst_lines)

    # Refuse a netlist without the analog top
    top_body(netlist)
    return f"""Fast conversion with the counter in d_cosim
.include {header}
.include {netlist}
vsup vdd 0 {vdd}

* Reference, {VREF} V through 10 kOhm
vrefsource vrefs 0 {VREF}
rref vrefs vref 10k
xdut vdd 0 vref osc therm_analog

* Start at the core-only point, mid-ramp
.ic v(xdut.pg)={point.pg:.10g} v(xdut.pc)={point.pc:.10g} v(xdut.ng)={point.ng:.10g}
.ic v(xdut.ramp)={MID_RAMP}

* Clock and controls, 1 ns edges behind 1 kOhm
vclock clksource 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclock clksource clk 1k
cclock clk 0 10f
vreset rstsource 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {vdd})
rreset rstsource rst_n 1k
vstart startsource 0 pwl(0 0 {START} 0 {START + 1e-9} {vdd} {START + 2e-6} {vdd} {START + 2.001e-6} 0)
rstart startsource start 1k
vfine fine 0 0
vwatch watch 0 0

* Shutdown registers, trip = {trip} and hyst = {hysteresis}
{registers}
.model high d_pullup
.model low d_pulldown

* Counter, din = {{trip, hyst, watch, fine, start, osc, rst_n, clk_ref}}
abridge [watch fine start osc rst_n clk] [d_watch d_fine d_start d_osc d_rst_n d_clk] tocounter
.model tocounter adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)
acounter [{" ".join(trip_nodes + hyst_nodes)} d_watch d_fine d_start d_osc d_rst_n d_clk] [d_hot d_error d_busy d_done {count_bits}] counter
.model counter d_cosim simulation = "ivlng" sim_args = ["{COUNTER}"]
aout [d_hot d_error d_busy d_done {count_bits}] [hot error busy done {count_nodes}] fromcounter
.model fromcounter dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 1n t_fall = 1n)
.options {CONVERSION_OPTIONS}

* Print no initial solution, whose node "error" would read as a failure
.options noinit
.save v(osc) v(done) v(error) v(hot) {" ".join(f"v(c{bit})" for bit in range(BITS))}

.control
set num_threads=1
option temp={temp}

* Stop once done has fallen, one clk_ref cycle after it rose. hot is loaded
* on the edge that raises done, so it has been still for that whole cycle.
stop when v(done) > 0.5
tran {MAX_STEP / 10:.6g} {STOP:.9g} 0 {MAX_STEP:.6g}
delete all
if time[length(time) - 1] < {STOP * (1 - 1e-6):.9g}
  stop when v(done) < 0.5
  resume
  delete all
end
let last = length(time) - 1
let count = 0
{weights}
let done_seen = vecmax(v(done)) gt 0.5
let error_bit = v(error)[last] gt 0.5
let hot_level = v(hot)[last]
echo "conversion_count = $&count"
echo "conversion_done = $&done_seen"
echo "conversion_error = $&error_bit"
echo "conversion_hot = $&hot_level"
.endc
.end
"""


def counter_check_deck(counter=COUNTER):
    """Deck that loads the counter with every input held low and runs it for 10 ns."""
    trip_nodes, trip_lines = levels("trip", 0, TRIP_BITS)
    hyst_nodes, hyst_lines = levels("hyst", 0, HYST_BITS)
    controls = ("watch", "fine", "start", "osc", "rst_n", "clk")
    outputs = " ".join(["d_hot", "d_error", "d_busy", "d_done"] + [f"d_c{bit}" for bit in reversed(range(BITS))])
    inputs = " ".join(trip_nodes + hyst_nodes + [f"d_{name}" for name in controls])
    return "\n".join([
        "Counter load check",
        *trip_lines,
        *hyst_lines,
        *(f"a{name} d_{name} low" for name in controls),
        ".model high d_pullup",
        ".model low d_pulldown",
        f"acounter [{inputs}] [{outputs}] counter",
        f'.model counter d_cosim simulation = "ivlng" sim_args = ["{counter}"]',
        ".control",
        "tran 1n 10n",
        ".endc",
        ".end",
        "",
    ])


def place_counter(folder):
    """Copy the compiled counter into folder under COUNTER; return that name."""
    if not VVP.is_file():
        raise RuntimeError(f"{VVP} is missing; run make first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(VVP, folder / COUNTER)
    return COUNTER


def hot_matches(hot_level, count, trip):
    """1 when hot is a clean level equal to count >= trip, else 0."""
    if 0.1 < hot_level < 0.9:
        return 0
    return int((hot_level >= 0.9) == (count >= trip))


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Place the counter and load it once before the long runs
    header, netlist, folder = environment()
    place_counter(folder)
    ngspice(counter_check_deck(), folder, "counter", fatal=COSIM_FAILURES)

    # Calibrate at 0 and 100 C
    runs = [Run("f_0", 0.0, vdd), Run("f_100", 100.0, vdd)]
    points = core_points(runs + [Run("conversion", temp, vdd)])
    results = loop_runs(runs, title="Convert calibration", points=points)
    trim = Trim.from_frequencies(results["f_0"].frequency, results["f_100"].frequency, ALPHA, BETA)
    print(f"f_0_mhz = {results['f_0'].frequency / 1e6:.6f}")
    print(f"f_100_mhz = {results['f_100'].frequency / 1e6:.6f}")

    # Program the shutdown at the bench temperature from this corner's own trim
    trip = trim.trip_code(temp)
    print(f"trip_code = {trip}")

    # Convert once at the corner's temperature
    deck = conversion_deck(header, netlist, temp, vdd, points["conversion"], trip, HYSTERESIS)
    log = ngspice(deck, folder, "conversion", fatal=COSIM_FAILURES)
    values = printed_values(log, ["conversion_count", "conversion_done", "conversion_error", "conversion_hot"])
    if values["conversion_done"] != 1 or values["conversion_error"] != 0:
        raise RuntimeError(f"conversion ended with done = {values['conversion_done']:g}, "
                           f"error = {values['conversion_error']:g}")

    count = int(values["conversion_count"])
    reading = trim.reading(frequency=count / FAST_WINDOW)
    print(f"count = {count}")
    print(f"reading_c = {reading:.4f}")
    print(f"error_c = {abs(reading - temp):.4f}")
    print(f"hot = {values['conversion_hot']:g}")
    print(f"hot_matches = {hot_matches(values['conversion_hot'], count, trip)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
