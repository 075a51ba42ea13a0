# ---------------------------------------------------------------------------
# stimulus.py    macro vectors, ngspice run and dout checking
# ---------------------------------------------------------------------------
"""Drive the whole macro in ngspice and count wrong bits on dout."""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

WORDS = 16
BITS = 16
CODES = 8
MEASURED_BITS = (0, BITS - 1)
ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["levels/array.sp", "levels/brusram.sp"]

# dout load of every macro run, twice the datasheet's largest load
LOAD_FLOPS = 2              # sg13g2_dfrbpq_1 D inputs
LOAD_PIN = 2e-15            # farads a D input, above the kit Liberty's 1.75 fF
LOAD_WIRE = 10e-15          # farads

# the datasheet's largest dout load itself, at which energy is stated
STATED_FLOPS = 1
STATED_WIRE = 5e-15

# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------


@dataclass
class Op:
    kind: str            # "write", "read" or "idle"
    address: int = 0
    data: int = 0
    trim: int | None = None   # None keeps the part's code
    din: int | None = None    # din pins of a read or idle cycle; None keeps the last write's data


def write(address, data, trim=None):
    return Op("write", address, data, trim)


def read(address, trim=None, din=None):
    return Op("read", address, trim=trim, din=din)


def idle(trim=None):
    return Op("idle", trim=trim)


def checkerboard(inverse=False):
    """Word i holds 0x5555 or 0xAAAA, alternating by row, so neighbours differ in both directions."""
    words = [0x5555 if i % 2 == 0 else 0xAAAA for i in range(WORDS)]
    if inverse:
        words = [w ^ 0xFFFF for w in words]
    return words


def expected_reads(ops):
    """Expected word of every read, from a behavioural memory; reading an unwritten word is an error."""
    memory = {}
    expected = []
    for op in ops:
        if op.kind == "write":
            memory[op.address] = op.data & 0xFFFF
        elif op.kind == "read":
            if op.address not in memory:
                raise ValueError(f"read of word {op.address} before any write")
            expected.append(memory[op.address])
    return expected


# ---------------------------------------------------------------------------
# Timing of the run
# ---------------------------------------------------------------------------


@dataclass
class Timing:
    vdd: float
    period: float = 10e-9
    duty: float = 0.5           # clock high share
    ramp: float = 2e-9          # supply ramp from 0 V
    settle: float = 3e-9        # idle with clk low after the ramp
    edge: float = 50e-12        # source edges ahead of the kit buffers
    hold: float | None = None   # inputs change this long after the rising edge, else 1 ns after the fall

    @property
    def first_edge(self):
        return self.ramp + self.settle

    def rise(self, cycle):
        return self.first_edge + cycle * self.period

    def sample(self, cycle):
        """dout of a read is sampled once, just before the next rising edge."""
        return self.rise(cycle) + self.period - 0.2e-9

    def input_change(self, cycle):
        """Inputs for a cycle change 1 ns after the previous falling edge, or
        the hold time after the previous rising edge when one is given."""
        if cycle == 0:
            return 0.0
        if self.hold is not None:
            return self.rise(cycle - 1) + self.hold
        return self.rise(cycle - 1) + self.duty * self.period + 1e-9

    def stop(self, cycles):
        return self.rise(cycles) + 0.1e-9

    def supply(self):
        if self.ramp <= 0:
            return f"DC {self.vdd}"
        return f"PWL(0 0 {self.ramp:.4e} {self.vdd})"


def pwl(points, edge):
    """PWL text from (time, value) steps, each step taking one edge time."""
    text = [f"0 {points[0][1]:.4g}"]
    level = points[0][1]
    for time, value in points[1:]:
        if value == level:
            continue
        text.append(f"{time:.5e} {level:.4g} {time + edge:.5e} {value:.4g}")
        level = value
    return "PWL(" + " ".join(text) + ")"


def cycle_code(op, trim):
    """Trim code of one cycle: the op's own, else the part's."""
    code = trim if op.trim is None else op.trim
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not one of 0 to {CODES - 1}")
    return code


def pin_waves(ops, timing, trim):
    """Logic level of every macro input pin, cycle by cycle."""
    vdd = timing.vdd
    waves = {name: [] for name in ["en", "we"] + [f"addr{i}" for i in range(4)]
             + [f"din{i}" for i in range(BITS)] + [f"trim{i}" for i in range(3)]}
    last_din = 0
    for cycle, op in enumerate(ops):
        t = timing.input_change(cycle)
        enable = op.kind != "idle"
        waves["en"].append((t, vdd if enable else 0.0))
        waves["we"].append((t, vdd if op.kind == "write" else 0.0))
        for i in range(4):
            waves[f"addr{i}"].append((t, vdd if (op.address >> i) & 1 else 0.0))
        if op.kind == "write":
            last_din = op.data
        elif op.din is not None:
            last_din = op.din
        for i in range(BITS):
            waves[f"din{i}"].append((t, vdd if (last_din >> i) & 1 else 0.0))
        code = cycle_code(op, trim)
        for i in range(3):
            waves[f"trim{i}"].append((t, vdd if (code >> i) & 1 else 0.0))
    return waves


def clock_wave(cycles, timing):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        points.append((timing.rise(cycle), timing.vdd))
        points.append((timing.rise(cycle) + timing.duty * timing.period, 0.0))
    return points


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

MACRO = "xm"


def probe_names():
    """Nodes saved for the figures, as ngspice vectors."""
    names = ["v(clk_pin)"] + [f"v(dout{i})" for i in range(BITS)]
    names += [f"v({MACRO}.wl{i})" for i in range(WORDS)]
    names += [f"v({MACRO}.{n})" for n in ("pre_n", "sae", "wen", "wle", "en_q", "we_q", "xtiming.done")]
    for bit in MEASURED_BITS:
        names += [f"v({MACRO}.xarray.bl{bit})", f"v({MACRO}.xarray.blb{bit})"]
        names += [f"v({MACRO}.xarray.xcol{bit}.xsense_{n})" for n in ("sense", "senseb")]
    names += ["i(vreg)", "i(vper)", "i(varr)"]
    return names


def dout_load(pin, name, ground, stated=False):
    """Twice the datasheet's largest dout load on one pin, or the stated load itself.

    The flip-flops stand as their D-pin capacitance. The inverter that drives
    dout keeps them off the latch, and as 32 kit flip-flops they were a fifth
    of the devices of a macro run.
    """
    flops, wire = (STATED_FLOPS, STATED_WIRE) if stated else (LOAD_FLOPS, LOAD_WIRE)
    return [f"Cpins{name} {pin} {ground} {flops * LOAD_PIN * 1e15:.4g}f",
            f"Cload{name} {pin} {ground} {wire * 1e15:.4g}f"]


def deck(ops, timing, trim, header, netlist, extra="", probes=(), max_step=None, stated_load=False):
    cycles = len(ops)
    saved = probe_names() + list(probes)
    ramp = timing.supply()
    lines = ["* brusram macro run", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]

    # The bench buffers stand for a tester that is powered before the macro.
    # Ramped with the macro, the clock buffer stopped the solver at tt, 0 C.
    lines.append("\n* supplies: macro branches and bench")
    lines.append(f"Vreg vdd_reg 0 {ramp}")
    lines.append(f"Vper vdd_per 0 {ramp}")
    lines.append(f"Varr vdd_arr 0 {ramp}")
    lines.append(f"Vbench vbench 0 {timing.vdd}")

    lines.append("\n* inputs through kit buffers")
    lines.append(f"Vclk clk_src 0 {pwl(clock_wave(cycles, timing), timing.edge)}")

    lines.append("Xbuf_clk clk_pin clk_src vbench 0 sg13g2_buf_1")
    for name, points in pin_waves(ops or [idle()], timing, trim).items():
        lines.append(f"V{name} {name}_src 0 {pwl(points, timing.edge)}")
        lines.append(f"Xbuf_{name} {name}_pin {name}_src vbench 0 sg13g2_buf_1")

    lines.append("\n* macro")
    pins = ("clk_pin en_pin we_pin " + " ".join(f"addr{i}_pin" for i in range(4)) + " "
            + " ".join(f"din{i}_pin" for i in range(BITS)) + " "
            + " ".join(f"trim{i}_pin" for i in range(3)) + " "
            + " ".join(f"dout{i}" for i in range(BITS)))
    lines.append(f"X{MACRO[1:]} {pins} vdd_reg vdd_per vdd_arr 0 brusram_core")

    lines.append("\n* dout loads")
    for i in range(BITS):
        lines += dout_load(f"dout{i}", f"{i}", "0", stated_load)

    if extra:
        lines.append(extra)

    lines += control(saved, timing.stop(cycles), max_step)
    return "\n".join(lines) + "\n"


def control(saved, stop, max_step=None):
    """The deck's closing lines: one transient, and the saved nodes written to waves.txt."""
    limit = f" 0 {max_step:.3e}" if max_step else ""
    return ["\n.control", "save " + " ".join(saved), f"tran 100p {stop:.5e}{limit}", "set wr_singlescale",
            "set wr_vecnames", "wrdata waves.txt " + " ".join(saved), "rusage time", "quit 0", ".endc", ".end"]


# ---------------------------------------------------------------------------
# Waveforms and measurements
# ---------------------------------------------------------------------------


class MeasureError(RuntimeError):
    """A figure could not be measured."""


def read_waves(path):
    """Columns of a wrdata file with one time scale and a header line."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"garbled waveform file {path}: {error}") from error
    if len(header) < 2 or data.size == 0 or data.shape[1] != len(header):
        raise MeasureError(f"waveform file {path} has no usable data")
    waves = {name.lower(): data[:, i] for i, name in enumerate(header)}
    if "time" not in waves:
        raise MeasureError(f"waveform file {path} has no time column")
    return waves


def node(waves, name):
    if name not in waves:
        raise MeasureError(f"node {name} is not in the waveforms")
    return waves[name]


def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"sample at {at:.4e} s lies outside the run ({time[0]:.3e} to {time[-1]:.3e} s)")
    return float(np.interp(at, time, signal))


def crossings(time, signal, level, start, stop, direction=0):
    """Times where the signal crosses level within [start, stop); direction +1 rising, -1 falling."""
    mask = (time >= start) & (time < stop)
    index = np.nonzero(mask)[0]
    if len(index) < 2:
        return []
    t = time[index]
    s = signal[index] - level
    found = []
    for k in range(len(t) - 1):
        a, b = s[k], s[k + 1]
        if (a >= 0) == (b >= 0):
            continue
        rising = b > a
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        found.append(t[k] + (t[k + 1] - t[k]) * (-a) / (b - a))
    return found


def sample_word(waves, at, vdd):
    """dout word at one time; a bit between 30% and 70% of vdd is undecided and counts as wrong."""
    word = 0
    undecided = 0
    for bit in range(BITS):
        value = value_at(waves["time"], waves[f"v(dout{bit})"], at)
        if value > 0.7 * vdd:
            word |= 1 << bit
        elif value >= 0.3 * vdd:
            undecided |= 1 << bit
    return word, undecided


def count_errors(words, undecided, expected):
    if len(words) != len(expected):
        raise MeasureError(f"{len(words)} samples for {len(expected)} reads")
    errors = 0
    for word, unknown, want in zip(words, undecided, expected):
        errors += bin((word ^ want) & ~unknown & 0xFFFF).count("1") + bin(unknown).count("1")
    return errors


def read_cycles(ops):
    return [cycle for cycle, op in enumerate(ops) if op.kind == "read"]


def access_times(waves, ops, timing):
    """Clock pin 50% to the last 50% crossing of any dout bit, for each read whose word changed."""
    time = waves["time"]
    half = timing.vdd / 2
    result = []
    for cycle in read_cycles(ops):
        start = timing.rise(cycle) - timing.period * 0.2
        edges = crossings(time, waves["v(clk_pin)"], half, start, timing.rise(cycle) + timing.period * 0.5, +1)
        if not edges:
            raise MeasureError(f"no clock edge at cycle {cycle}")
        clock = edges[0]
        last = None
        for bit in range(BITS):
            found = crossings(time, waves[f"v(dout{bit})"], half, clock, timing.rise(cycle) + timing.period)
            if found:
                last = found[-1] if last is None else max(last, found[-1])
        if last is not None:
            result.append(last - clock)
    return result


def sense_splits(waves, ops, timing, expected, pair):
    """Signed split on a node pair of columns 0 and 15 at the 50% point of sae, for each read.

    pair is ("bl", "blb") names as formatted by probe_names; a positive split points the
    amplifier to the stored value.
    """
    time = waves["time"]
    half = timing.vdd / 2
    splits = []
    for cycle, want in zip(read_cycles(ops), expected):
        start = timing.rise(cycle)
        edges = crossings(time, node(waves, f"v({MACRO}.sae)"), half, start, start + timing.period, +1)
        if not edges:
            raise MeasureError(f"sae never rose in read cycle {cycle}")
        at = edges[0]
        for bit in MEASURED_BITS:
            true_node, comp_node = (name.format(bit=bit) for name in pair)
            difference = value_at(time, node(waves, true_node), at) - value_at(time, node(waves, comp_node), at)
            stored = (want >> bit) & 1
            splits.append(difference if stored else -difference)
    if not splits:
        raise MeasureError("no read to measure a split on")
    return splits


BITLINE_PAIR = (f"v({MACRO}.xarray.bl{{bit}})", f"v({MACRO}.xarray.blb{{bit}})")
# latch nodes by their names in the extracted column
LATCH_PAIR = (f"v({MACRO}.xarray.xcol{{bit}}.xsense_sense)", f"v({MACRO}.xarray.xcol{{bit}}.xsense_senseb)")


def wordline_rises(waves, ops, timing):
    """Clock pin 50% to the addressed wordline's first 50% rise, for each read."""
    time = waves["time"]
    half = timing.vdd / 2
    delays = []
    for cycle in read_cycles(ops):
        start, stop = timing.rise(cycle) - 0.2 * timing.period, timing.rise(cycle) + timing.period
        edges = crossings(time, node(waves, "v(clk_pin)"), half, start, stop, +1)
        if not edges:
            raise MeasureError(f"no clock edge at cycle {cycle}")
        address = ops[cycle].address
        opened = crossings(time, node(waves, f"v({MACRO}.wl{address})"), half, edges[0], stop, +1)
        if not opened:
            raise MeasureError(f"wordline {address} never opened in read cycle {cycle}")
        delays.append(opened[0] - edges[0])
    if not delays:
        raise MeasureError("no read to time a wordline on")
    return delays


def spread(values):
    """Largest less smallest of at least two values."""
    if len(values) < 2:
        raise MeasureError(f"a spread needs two values, got {len(values)}")
    return max(values) - min(values)


# output latch node that a read of 1 sets high, and the one that a read of 0 sets high
LATCH_NODES = (f"v({MACRO}.xlatch{{bit}}.q)", f"v({MACRO}.xlatch{{bit}}.qb)")


def latch_levels(waves, ops, timing, expected):
    """Share of vdd on the output latch node that each read sets high, as sae falls through 50%.

    Bits 0 and 15 of every read, in the order of sense_splits.
    """
    time = waves["time"]
    sae = node(waves, f"v({MACRO}.sae)")
    half = timing.vdd / 2
    levels = []
    for cycle, want in zip(read_cycles(ops), expected):
        start, stop = timing.rise(cycle), timing.rise(cycle) + timing.period
        opened = crossings(time, sae, half, start, stop, +1)
        if not opened:
            raise MeasureError(f"sae never rose in read cycle {cycle}")
        closed = crossings(time, sae, half, opened[0], stop, -1)
        if not closed:
            raise MeasureError(f"sae never fell in read cycle {cycle}")
        for bit in MEASURED_BITS:
            name = LATCH_NODES[0 if (want >> bit) & 1 else 1].format(bit=bit)
            levels.append(value_at(time, node(waves, name), closed[0]) / timing.vdd)
    if not levels:
        raise MeasureError("no read to take a latch level on")
    return levels


def cycle_energy(waves, timing, cycle, source):
    """Energy drawn from one supply branch over one clock cycle."""
    time = waves["time"]
    current = waves[f"i({source})"]
    start, stop = timing.rise(cycle), timing.rise(cycle) + timing.period
    if start < time[0] or stop > time[-1] + 1e-12:
        raise MeasureError(f"cycle {cycle} lies outside the run")
    grid = np.linspace(start, min(stop, time[-1]), 2001)
    # a supply that delivers current shows a negative source current
    return -timing.vdd * np.trapezoid(np.interp(grid, time, current), grid)


BRANCHES = {"reg": "vreg", "per": "vper", "arr": "varr"}


def energies(waves, ops, timing):
    """Mean energy per read and per write, total and by branch, in joules."""
    result = {}
    for kind in ("read", "write"):
        cycles = [c for c, op in enumerate(ops) if op.kind == kind]
        if not cycles:
            continue
        for branch, source in BRANCHES.items():
            result[f"{kind}_{branch}"] = float(np.mean([cycle_energy(waves, timing, c, source) for c in cycles]))
        result[kind] = sum(result[f"{kind}_{branch}"] for branch in BRANCHES)
    if not result:
        raise MeasureError("no read or write to take energy from")
    return result


def startup_faults(waves, timing):
    """Wordlines, sae or wen high, or precharge off, once the ramp has settled with clk low."""
    at = timing.first_edge - 0.2e-9
    time = waves["time"]
    vdd = timing.vdd
    faults = 0
    for word in range(WORDS):
        faults += value_at(time, waves[f"v({MACRO}.wl{word})"], at) > 0.1 * vdd
    for net in ("sae", "wen", "wle"):
        faults += value_at(time, waves[f"v({MACRO}.{net})"], at) > 0.1 * vdd
    faults += value_at(time, waves[f"v({MACRO}.pre_n)"], at) > 0.5 * vdd
    return int(faults)


def precharge_overlap(waves, timing):
    """Time during which precharge is on (pre_n below 70% of vdd) while any wordline is above 10% of vdd."""
    time = waves["time"]
    vdd = timing.vdd
    grid = np.arange(timing.first_edge, time[-1], 2e-12)
    precharge = np.interp(grid, time, waves[f"v({MACRO}.pre_n)"]) < 0.7 * vdd
    open_row = np.zeros_like(grid, dtype=bool)
    for word in range(WORDS):
        open_row |= np.interp(grid, time, waves[f"v({MACRO}.wl{word})"]) > 0.1 * vdd
    return float(np.count_nonzero(precharge & open_row) * 2e-12)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------


@dataclass
class Result:
    errors: int
    reads: int
    words: list = field(default_factory=list)
    expected: list = field(default_factory=list)
    waves: dict = field(default_factory=dict)


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise MeasureError(f"signoff environment variable {missing} is not set") from None


@dataclass
class Part:
    """One ngspice run of the macro: its vectors, clock, trim code and folder name."""
    ops: list
    timing: Timing
    trim: int
    name: str
    extra: str = ""
    probes: tuple = ()
    max_step: float | None = None
    stated_load: bool = False     # the datasheet's dout load rather than twice it


def forced_start(timing, trim, name, nodes):
    """A run with the supply already up and the given nodes held at a level in the
    initial operating point, then released with clk low.

    It stands for a power-up into that state, which a noiseless ramp never picks.
    """
    forced = " ".join(f"v({MACRO}.{node})={level:.4g}" for node, level in nodes.items())
    start = Timing(vdd=timing.vdd, period=timing.period, duty=timing.duty, ramp=0.0, settle=timing.settle)
    return Part([], start, trim, name, f".ic {forced}")


def run_parts(parts):
    """Run every part as its own ngspice process side by side, then check each read.

    A long pattern is cut into parts that each write every word they later read,
    so the parts are independent and the wall time is that of the longest.
    """
    env = environment()
    jobs = []
    for part in parts:
        expected = expected_reads(part.ops)
        folder = env["folder"] / part.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck(part.ops, part.timing, part.trim, env["header"], env["netlist"],
                                            part.extra, part.probes, part.max_step, part.stated_load))
        wave_file = folder / "waves.txt"
        if wave_file.exists():
            wave_file.unlink()
        log = open(folder / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        jobs.append((part, expected, folder, log, process))

    results = []
    failures = []
    for part, expected, folder, log, process in jobs:
        status = process.wait()
        log.close()
        if status != 0:
            failures.append(f"ngspice failed in {folder} (exit {status})")
            continue
        waves = read_waves(folder / "waves.txt")
        if waves["time"][-1] < part.timing.stop(len(part.ops)) - 1e-12:
            failures.append(f"ngspice stopped early in {folder}")
            continue
        words, undecided = [], []
        for cycle in read_cycles(part.ops):
            word, unknown = sample_word(waves, part.timing.sample(cycle), part.timing.vdd)
            words.append(word)
            undecided.append(unknown)
        errors = count_errors(words, undecided, expected)
        results.append(Result(errors, len(expected), words, expected, waves))
    if failures:
        raise MeasureError("; ".join(failures))
    return results


def run(ops, timing, trim, name, extra="", probes=(), max_step=None, stated_load=False):
    """Write the deck, run ngspice and check every read against the behavioural memory."""
    return run_parts([Part(ops, timing, trim, name, extra, probes, max_step, stated_load)])[0]


def figure(name, value):
    print(f"{name} = {value:.6g}")


def cpu_seconds():
    """User and system time of this process and of every child that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
