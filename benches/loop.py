"""Whole-loop runs for the command benches."""

import codecs
import os
import re
import resource
import selectors
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import (  # noqa: E402
    frequency,
    period_parts,
    period_spread,
    pulse_widths,
    read_wrdata,
    rising_edges,
    whole_periods,
    window_drift,
    window_frequency,
)
from model.error import VREF  # noqa: E402

# Leave out norefvalue: the "Reference value" status lines are the run's progress
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
set ngbehavior=hsa
"""

# Settling of the osc.sp deck, which ramps the supply in 1 us
SETTLE = 16e-6
MIN_EDGES = 9

# Integration of every run below. The tolerances, not the step, set the
# frequency: at ngspice's defaults (reltol 1e-3, trtol 7) the period moves by
# tenths of a percent from one step to the next, and at these settings 2 ns,
# 1 ns and 0.5 ns agree within 0.01% (Frequency accuracy, Tolerances and time
# step). The step is held at 1 ns for the reset pulse, which is under 4 ns at
# tt. A 5 ns step cut a 7.5 ns pulse short and gave a second one, so a run
# whose pulse spans fewer than MIN_PULSE_STEPS steps is refused.
MAX_STEP = 1e-9
MIN_PULSE_STEPS = 2

# KLU saves 15 to 20% of the time against the default solver
OPTIONS = "method=gear reltol=1e-4 trtol=1 klu"

# Ramp voltage at which the core-only point is taken
MID_RAMP = 0.25

# Window of whole periods after a run that starts from its operating point.
# Before the latch was held cleared for the initial solution, it could be left
# half set, and the core then settled over about ten periods (450 ppm short in
# the first period at tt and 100 C on an earlier extracted core, 60 ppm in the
# seventh). A window whose second half still differs from its first by
# MAX_DRIFT is refused, which bounds its error near 0.02%.
SETTLE_PERIODS = 4
PERIODS = 8

# Window of the mismatch samples' runs from their operating point (mc_start and
# mc_error). In eight mc_start samples at ss_cold, four periods after the four
# settling ones read within 4 ppm of eight at -40 C, 0 C and 100 C, and their
# drift stayed within 8 ppm. Even the first pair of periods from the operating
# point was within 15 ppm of the last, so these runs let one pair settle.
SAMPLE_SETTLE = 2
SAMPLE_PERIODS = 4
SLOWEST = 0.5e6
MAX_DRIFT = 2e-4

# A double pulse or a missed reset shows as a pair of periods far from the others
MAX_SPREAD = 0.1

# ngspice's own words for a failed run; figures such as "error_bit = 0" pass
FAILURE = re.compile(r"^\s*error\b|\berror:|fatal|timestep too small|aborted|no such vector", re.IGNORECASE)

# Progress of a running deck, from ngspice's status line and analysis headers.
# The status line is redrawn with a carriage return about every 0.25 s.
TIMEOUT = 3600
PROGRESS_SECONDS = 12
STATUS = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")
ANALYSIS = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
RESET = re.compile(r"^Reset re-loads circuit")
SWEEP = re.compile(r"^\s*\.?(ac|noise|dc)\s", re.IGNORECASE | re.MULTILINE)

# Lines that the benches print to stderr while they run, which command logs keep among the
# figures: each deck's start, and the progress that Progress reports
LOG_PROGRESS = re.compile(r"^running \S+ in \S+$|^ngspice: \S+, run \d+(?: at \S+ C)?, (?:[-+0-9.]+ us simulated|reference value \S+)$")

VECTORS = ("osc", "ramp", "reference", "supply")
SAVED = "v(osc) v(xdut.ramp) v(vref) i(vsup)"


class NoOscillation(RuntimeError):
    """A run with too few edges or an irregular pulse train."""


@dataclass(frozen=True)
class Run:
    """One whole-loop run.

    A run with no supply ramp starts with the supply up and its ramp held at
    mid-ramp for the operating point. A ramped run starts discharged and
    counts edges only after `count_from`.
    """

    name: str
    temp: float
    vdd: float
    ramp: float = 0.0
    count_from: float = 0.0
    limit: float = 0.0
    periods: int = PERIODS
    settle: int = SETTLE_PERIODS

    @property
    def edges(self):
        """Rising edges that the run counts before it halts."""
        return self.settle + self.periods + 1

    @property
    def stop(self):
        if self.limit:
            return self.limit
        return self.count_from + (self.edges + 1) / SLOWEST


@dataclass(frozen=True)
class CorePoint:
    """Operating point of therm_core alone with iramp held at mid-ramp."""

    pg: float
    pc: float
    ng: float
    supply: float
    leg: float

    @property
    def drop(self):
        """Drop across Rb, which carries the mirror-input branch that R sets and the out leg copies."""
        return self.pg - self.pc


@dataclass(frozen=True)
class LoopResult:
    """A run's window of whole periods and its waveforms."""

    name: str
    vdd: float
    window: object
    wave: dict

    @property
    def frequency(self):
        return window_frequency(self.window)

    def parts(self):
        """Mean reset pulse, charge time and delay over the window."""
        return period_parts(self.wave["time"], self.wave["osc"], self.wave["ramp"],
                            self.wave["reference"], self.vdd / 2, self.window)


def environment():
    """Return the sign-off header, netlist and run folder, which must exist."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value or not Path(value).exists():
            raise RuntimeError(f"{key} is not set or does not exist")
        paths.append(Path(value))
    return paths


def top_body(netlist):
    """Lines of the therm_analog subcircuit in the sign-off netlist.

    The analog top must come from the netlist, where it is the drawn top's
    extraction, so a netlist without it is refused.
    """
    body, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "therm_analog"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside:
            body.append(line)
    raise RuntimeError(f"{netlist} holds no therm_analog subcircuit: list therm_analog in the bench's cell key")


def latch_nets(netlist):
    """Names of the reset latch's q and qb below the top's instance.

    The drawn top is extracted flat, where xrst/q becomes xrst_q. A schematic
    top keeps the hierarchy.
    """
    instances = [line.split()[0].lower() for line in top_body(netlist) if line.split()]
    joint = "." if "xrst" in instances else "_"
    return f"xrst{joint}q", f"xrst{joint}qb"


def cpu_seconds():
    """CPU time of this process and of the simulators it has run."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def core_deck(header, netlist, runs):
    """Deck of therm_core alone that prints its operating point for each run."""
    lines = [
        "Core-only operating points",
        f".include {header}",
        f".include {netlist}",
        f".param vsupply={runs[0].vdd}",
        "vsup vdd 0 {vsupply}",
        "xcore vdd 0 pg pc ng ng iramp therm_core",
        f"vramp iramp 0 {MID_RAMP}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for run in runs:
        lines += [
            f"alterparam vsupply={run.vdd}",
            "reset",
            f"option temp={run.temp}",
            "op",
            f"let {run.name}_pg = v(pg)",
            f"let {run.name}_pc = v(pc)",
            f"let {run.name}_ng = v(ng)",
            f"let {run.name}_supply = -i(vsup)",
            f"let {run.name}_leg = i(vramp)",
            *(f"print {run.name}_{net}" for net in ("pg", "pc", "ng", "supply", "leg")),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def core_points(runs, folder=None):
    """Operating point of therm_core at each run's temperature and supply."""
    header, netlist, signoff_dir = environment()
    folder = Path(folder or signoff_dir)
    return parse_points(ngspice(core_deck(header, netlist, runs), folder, "core"), runs)


def parse_points(log, runs):
    """CorePoint of each run from the core deck's log; refuse a core that is not running."""
    nets = ("pg", "pc", "ng", "supply", "leg")
    values = printed_values(log, [f"{run.name}_{net}" for run in runs for net in nets])
    points = {}
    for run in runs:
        point = CorePoint(*(values[f"{run.name}_{net}"] for net in nets))
        gates = (point.pg, point.pc, point.ng)
        if not (0 < point.leg < point.supply and point.drop > 0 and all(0 < gate < run.vdd for gate in gates)):
            raise RuntimeError(f"{run.name}: core-only point is not a running core: {point}")
        points[run.name] = point
    return points


def edge_count(threshold, needed, stop, count_from=0.0, step=MAX_STEP, uic=False):
    """Control lines that halt the run after `needed` rising osc edges.

    The run first waits for osc to be low, because the latch may start with
    osc high, then halts on every rising edge and counts it once it falls
    after count_from. A run that reaches its stop time ends with fewer.
    """
    guard = f"{stop * (1 - 1e-6):.9g}"
    return [
        "let counted = 0",
        f"stop when v(osc) < {threshold:.6g}",
        f"tran {step / 10:.6g} {stop:.9g} 0 {step:.6g}{' uic' if uic else ''}",
        "while 1",
        f"  if vecmax(time) >= {guard}",
        "    break",
        "  end",
        "  delete all",
        f"  stop when v(osc) > {threshold:.6g}",
        "  resume",
        "  let now = vecmax(time)",
        f"  if now >= {guard}",
        "    break",
        "  end",
        f"  if now > {count_from:.9g}",
        "    let counted = counted + 1",
        "  end",
        f"  if counted >= {needed}",
        "    break",
        "  end",
        "  delete all",
        f"  stop when v(osc) < {threshold:.6g}",
        "  resume",
        "end",
        "delete all",
    ]


def loop_deck(header, netlist, runs, points=None, title="Whole loop", step=MAX_STEP, options=OPTIONS):
    """Deck that runs the whole analog loop once for each run.

    A run with no supply ramp starts from a DC solution with the ramp held at
    mid-ramp and, where points are given, pg, pc and ng held at the core-only
    point. With the ramp held, the comparator and the reset switch load the
    core by their gates only, so that solution is the core-only point of the
    very circuit that runs, mismatch included.
    """
    if not runs:
        raise ValueError("no runs")

    # Refuse a netlist without the analog top
    top_body(netlist)
    q, qb = latch_nets(netlist)
    points = points or {}
    ramped = any(run.ramp for run in runs)
    supply = "vsup vdd 0 pwl(0 {vsupply*(1-ramped)} {ramp_time} {vsupply})" if ramped else "vsup vdd 0 {vsupply}"
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".param vsupply={runs[0].vdd} ramped=0 ramp_time=1u ramp_start={MID_RAMP}",
        ".param pg_start=0 pc_start=0 ng_start=0 qb_start=0",
        supply,
        "",
        f"* Reference, {VREF} V through 10 kOhm",
        f"vrefsource vrefs 0 {VREF}",
        "rref vrefs vref 10k",
        "xdut vdd 0 vref osc therm_analog",
        "",
        "* Counter input",
        "cosc osc 0 5f",
        "",
        "* Hold the ramp for the initial solution, and the reset latch cleared. Left",
        "* to the solver, the latch can settle half set with the switch on, a state",
        "* in which one mismatch sample held the ramp empty for 16 us.",
        ".ic v(xdut.ramp)={ramp_start}",
        f".ic v(xdut.{q})=0 v(xdut.{qb})={{qb_start}}",
    ]
    if points:
        lines.append(".ic v(xdut.pg)={pg_start} v(xdut.pc)={pc_start} v(xdut.ng)={ng_start}")
    lines += [
        "",
        "* Gear integration, because the trapezoidal rule rang on the latch nodes",
        "* at 1 ns steps and flipped the latch without a trip",
        f".options {options}",
        ".options noinit",
        f".save {SAVED}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for run in runs:
        values = {"vsupply": run.vdd, "ramped": 0, "ramp_start": MID_RAMP, "pg_start": 0, "pc_start": 0, "ng_start": 0,
                  "qb_start": run.vdd}
        if run.ramp:
            values.update(ramped=1, ramp_time=run.ramp, ramp_start=0, qb_start=0)
        elif points:
            if run.name not in points:
                raise ValueError(f"{run.name}: no core-only point")
            point = points[run.name]
            values.update(pg_start=point.pg, pc_start=point.pc, ng_start=point.ng)
        lines += [f"alterparam {key}={value:.10g}" for key, value in values.items()]
        lines += ["reset", f"option temp={run.temp}"]
        lines += edge_count(run.vdd / 2, run.edges, run.stop, run.count_from, step, bool(run.ramp))
        lines.append(f"wrdata {run.name}.txt {SAVED}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Progress:
    """Progress of one deck, read from its stdout as it arrives."""

    def __init__(self, label, timed=True, every=None, stream=None):
        self.label = label
        self.timed = timed
        self.every = PROGRESS_SECONDS if every is None else every
        self.stream = stream or sys.stderr
        self.decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
        self.partial = ""
        self.run = 1
        self.analysed = False
        self.temp = None
        self.value = None
        self.reported = None
        self.last = time.monotonic()

    def feed(self, chunk):
        text = self.partial + self.decoder.decode(chunk)
        *pieces, self.partial = re.split(r"[\r\n]", text)
        for piece in pieces:
            self.read(piece)
        self.report()

    def read(self, piece):
        # Count a reset as a new run only after an analysis, since the loop decks reset before their first
        if RESET.match(piece):
            self.run += self.analysed
            self.analysed = False
            self.value = self.reported = None
        elif match := ANALYSIS.search(piece):
            self.temp = float(match.group(1))
            self.analysed = True
        elif match := STATUS.search(piece):
            self.value = float(match.group(1))

    def line(self):
        where = f"{self.label}, run {self.run}"
        if self.temp is not None:
            where += f" at {self.temp:g} C"
        if self.timed:
            return f"ngspice: {where}, {self.value * 1e6:.1f} us simulated"
        return f"ngspice: {where}, reference value {self.value:.4g}"

    def report(self, now=None):
        now = time.monotonic() if now is None else now
        if self.value is None or self.value == self.reported or now - self.last < self.every:
            return
        print(self.line(), file=self.stream, flush=True)
        self.reported, self.last = self.value, now


class Watch:
    """Lines of both pipes, searched for any of a caller's fatal warnings."""

    def __init__(self, fatal):
        self.fatal = tuple(fatal)
        self.decoders = {}
        self.partial = {}

    def feed(self, stream, chunk):
        """Return the first whole line of this chunk that holds a fatal warning, else None."""
        if not self.fatal:
            return None
        decoder = self.decoders.setdefault(stream, codecs.getincrementaldecoder("utf-8")(errors="replace"))
        *lines, self.partial[stream] = re.split(r"[\r\n]", self.partial.get(stream, "") + decoder.decode(chunk))
        return next((line.strip() for line in lines if any(warning in line for warning in self.fatal)), None)


def run_ngspice(folder, deck_file, timed=True, timeout=TIMEOUT, fatal=()):
    """Run ngspice in batch mode on deck_file; return its exit status, stdout and stderr.

    Both pipes are read as the run goes, and a progress line goes to stderr at
    most every PROGRESS_SECONDS. A line on either pipe that holds one of the
    fatal warnings stops the run at once and raises.
    """
    process = subprocess.Popen(["ngspice", "-b", deck_file], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    progress = Progress(deck_file, timed)
    watch = Watch(fatal)
    output, errors = process.stdout.fileno(), process.stderr.fileno()
    chunks = {output: [], errors: []}
    deadline = time.monotonic() + timeout
    selector = selectors.DefaultSelector()
    try:
        for number in chunks:
            selector.register(number, selectors.EVENT_READ)

        # Read both pipes to their end
        while selector.get_map():
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                raise RuntimeError(f"ngspice ran past {timeout} s on {Path(folder) / deck_file}")
            for key, _ in selector.select(min(remaining, 1.0)):
                chunk = os.read(key.fd, 65536)
                if not chunk:
                    selector.unregister(key.fd)
                    continue
                chunks[key.fd].append(chunk)
                if key.fd == output:
                    progress.feed(chunk)
                if warning := watch.feed(key.fd, chunk):
                    raise RuntimeError(f"ngspice stopped on {Path(folder) / deck_file}: {warning}")
        try:
            code = process.wait(timeout=max(deadline - time.monotonic(), 1.0))
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice closed its output but ran past {timeout} s on {Path(folder) / deck_file}")
    finally:
        selector.close()
        if process.poll() is None:
            process.kill()
            process.wait()
        process.stdout.close()
        process.stderr.close()
    return code, *(b"".join(chunks[number]).decode(errors="replace") for number in (output, errors))


def ngspice(deck, folder, name, fatal=()):
    """Run a deck in batch mode in folder; fail on any ngspice error or fatal warning.

    The log holds stdout, then stderr. Each redrawn status line is put on a line
    of its own, so that no figure shares a line with one.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {path.name} in {folder}", file=sys.stderr, flush=True)
    code, output, errors = run_ngspice(folder, path.name, timed=not SWEEP.search(deck), fatal=fatal)
    log = (output + errors).replace("\r\n", "\n").replace("\r", "\n")
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if code != 0 or failed:
        raise RuntimeError(f"ngspice failed on {path}: {(failed or ['exit ' + str(code)])[0]}")
    return log


def printed_values(log, names):
    """Read "name = value" lines of a run's log; every name must be there."""
    values = {}
    for line in log.splitlines():
        key, _, value = line.partition("=")
        if key.strip() in names:
            values[key.strip()] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"the run printed no {', '.join(missing)}")
    return values


def run_window(run, wave, step=MAX_STEP):
    """Window of whole periods of a run's waveforms.

    Refuse too few edges, an irregular train, a period still drifting after a
    start from the operating point, and a reset pulse too short for the step.
    """
    edges = rising_edges(wave["time"], wave["osc"], run.vdd / 2)
    edges = edges[edges > run.count_from]
    try:
        window = whole_periods(edges, run.settle, run.periods)
    except ValueError as failure:
        raise NoOscillation(f"{run.name}: {failure} (run stopped at {wave['time'][-1] * 1e6:.3g} us)") from None
    spread = period_spread(window)
    if spread > MAX_SPREAD:
        raise NoOscillation(f"{run.name}: irregular oscillation, period spread {spread:.3f}")
    drift = window_drift(window)
    if not run.ramp and abs(drift) > MAX_DRIFT:
        raise RuntimeError(f"{run.name}: period still drifting by {drift * 1e6:.0f} ppm across the window")
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[-1])
    shortest = pulse_widths(wave["time"][inside], wave["osc"][inside], run.vdd / 2).min()
    if shortest < MIN_PULSE_STEPS * step:
        raise RuntimeError(f"{run.name}: reset pulse of {shortest * 1e9:.3g} ns spans fewer than "
                           f"{MIN_PULSE_STEPS} steps of {step * 1e9:g} ns")
    return window


def read_run(run, folder, step=MAX_STEP):
    """LoopResult of a run from the waveforms that its deck wrote in folder."""
    wave = read_wrdata(Path(folder) / f"{run.name}.txt", VECTORS)
    return LoopResult(run.name, run.vdd, run_window(run, wave, step), wave)


def loop_runs(runs, folder=None, title="Whole loop", points=None, step=MAX_STEP, options=OPTIONS):
    """Run the loop for each run and return {name: LoopResult}."""
    header, netlist, signoff_dir = environment()
    folder = Path(folder or signoff_dir)
    ngspice(loop_deck(header, netlist, runs, points, title, step, options), folder, "loop")
    return {run.name: read_run(run, folder, step) for run in runs}


def loop_frequencies(runs, folder=None, title="Whole loop", step=MAX_STEP, options=OPTIONS):
    """Run the loop from each run's core-only point and return {name: frequency in Hz}."""
    points = core_points(runs, folder)
    results = loop_runs(runs, folder, title, points, step, options)
    return {name: result.frequency for name, result in results.items()}


def settled_frequency(time, osc, vdd, label, settle=SETTLE):
    """Frequency of the osc.sp deck after settling; refuse too few edges or an irregular train."""
    keep = time >= settle
    edges = rising_edges(time[keep], osc[keep], vdd / 2)
    if len(edges) < MIN_EDGES:
        raise RuntimeError(f"{label}: only {len(edges)} oscillator edges after {settle * 1e6:g} us")
    spread = period_spread(edges)
    if spread > MAX_SPREAD:
        raise RuntimeError(f"{label}: irregular oscillation, period spread {spread:.3f}")
    return frequency(time[keep], osc[keep], vdd / 2)
