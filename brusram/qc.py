# ---------------------------------------------------------------------------
# qc.py    critical-charge search of the AS8 cell and its 6T reference
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

# ---------------------------------------------------------------------------
# Pulse, bracket and run settings
# ---------------------------------------------------------------------------

RISE_TAU = 5e-12            # s
FALL_TAU = 50e-12           # s
PULSE_START = 20e-12        # s, lets the solver leave the initial point first
STOP_TIME = 1.2e-9          # s
MAX_STEP = 1e-12            # s, keeps the trapezoid error near 0.1 % of Qc

BRACKET_FC = (0.2, 60.0)    # whole-pulse charge at the bracket ends, fC
STEPS = 11                  # bisections, so resolution = bracket width / 2**11, 0.03 fC

CELL = "as8_cell"
REFERENCE = "as8_ref6t"
PORTS = ("bl", "blb", "wl", "vdd", "vss")

CELLS = ("as8", "6t")
NODES = ("q", "qb")
STATES = (1, 0)             # the value stored on q


class QcError(Exception):
    """A search that cannot give a trustworthy Qc."""


@dataclass(frozen=True)
class Case:
    cell: str
    node: str
    state: int

    @property
    def name(self):
        return f"{self.cell}_{self.node}_state{self.state}"

    @property
    def node_high(self):
        """True when the struck node stores 1, so the pulse pulls it down."""
        return (self.node == "q") == (self.state == 1)


CASES = tuple(Case(cell, node, state) for cell in CELLS for node in NODES for state in STATES)


@dataclass(frozen=True)
class Outcome:
    flipped: bool
    charge: float | None    # C, injected up to the crossing; None when not flipped
    unresolved: bool = False


def pulse_charge(amplitude):
    """Charge of the whole double-exponential pulse of this amplitude."""
    return amplitude * (FALL_TAU - RISE_TAU)


def amplitude_for(charge):
    return charge / (FALL_TAU - RISE_TAU)


# ---------------------------------------------------------------------------
# Waveform analysis
# ---------------------------------------------------------------------------

def first_crossing(time, difference, after=0.0):
    """Time of the first sign change of difference at or after `after`, or None."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    start = int(np.searchsorted(time, after))
    if start >= len(time) - 1:
        return None
    sign = np.sign(difference[start:])
    reference = sign[0]
    if reference == 0:
        return time[start]
    changed = np.nonzero(sign != reference)[0]
    if len(changed) == 0:
        return None
    k = start + changed[0]
    t0, t1 = time[k - 1], time[k]
    d0, d1 = difference[k - 1], difference[k]
    return t0 + (t1 - t0) * d0 / (d0 - d1)


def charge_to(time, current, until):
    """Trapezoidal integral of current from the first sample up to `until`."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(time) < 2 or not (time[0] <= until <= time[-1]):
        raise QcError(f"integration limit {until:g} s lies outside the waveform")
    k = int(np.searchsorted(time, until, side="right"))
    end_current = np.interp(until, time, current)
    t = np.concatenate([time[:k], [until]])
    i = np.concatenate([current[:k], [end_current]])
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def outcome(time, q, qb, current, state, supply):
    """Flip and injected charge of one run of one case.

    A flipped run must cross after the pulse starts. A run whose nodes are
    still less than half the supply apart at the end has not flipped within
    the run, and is marked unresolved.
    """
    difference = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if len(difference) < 2:
        raise QcError("waveform too short")
    held = 1.0 if state == 1 else -1.0
    if difference[0] * held < 0.5 * supply:
        raise QcError("cell did not start in its stored state")
    if abs(difference[-1]) < 0.5 * supply:
        return Outcome(False, None, unresolved=True)
    if difference[-1] * held > 0:
        return Outcome(False, None)
    crossing = first_crossing(time, difference, after=PULSE_START)
    if crossing is None:
        raise QcError("flipped run without a crossing of q and qb")
    return Outcome(True, charge_to(time, current, crossing))


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

def bisect(simulate, names, low, high, steps):
    """Bisect every case's amplitude between low and high.

    simulate takes a dict of amplitudes by case name and returns a dict of
    Outcome by name. The bracket ends are simulated first: every case must
    flip at high and hold at low. Returns, by name, the final (low, high)
    and the Outcome of the run at high.
    """
    top = simulate({name: high for name in names})
    bottom = simulate({name: low for name in names})
    for name in names:
        if not top[name].flipped:
            raise QcError(f"{name}: bracket top {high:g} does not flip the cell")
        if bottom[name].flipped or bottom[name].unresolved:
            raise QcError(f"{name}: bracket bottom {low:g} already flips the cell")

    lows = {name: low for name in names}
    highs = {name: high for name in names}
    best = dict(top)
    hung = {name: 0 for name in names}
    for _ in range(steps):
        middle = {name: 0.5 * (lows[name] + highs[name]) for name in names}
        result = simulate(middle)
        for name in names:
            # A probe that leaves the cell hanging on its separatrix at the
            # end of the run lies close to Qc, and counts as held once. The
            # search goes on above it, and Qc comes from a run that flipped.
            # A second hang means a cell that does not settle, never a figure.
            if result[name].unresolved:
                hung[name] += 1
                if hung[name] > 1:
                    raise QcError(f"{name}: a second probe left the cell unresolved at {middle[name]:g}")
            if result[name].flipped:
                highs[name] = middle[name]
                best[name] = result[name]
            else:
                lows[name] = middle[name]
    return {name: (lows[name], highs[name], best[name]) for name in names}


def ratios(charges):
    """Hardened-node and worst-node Qc ratios, AS8 over 6T.

    charges maps Case to Qc. The hardened ratio is the lower of the two
    states at node q, the worst ratio the lowest over both nodes and states.
    """
    by_key = {}
    for node in NODES:
        for state in STATES:
            as8 = charges[Case("as8", node, state)]
            reference = charges[Case("6t", node, state)]
            if not reference > 0:
                raise QcError(f"6T Qc at node {node}, state {state} is not positive")
            by_key[(node, state)] = as8 / reference
    hardened = min(by_key[("q", state)] for state in STATES)
    worst = min(by_key.values())
    return hardened, worst


# ---------------------------------------------------------------------------
# Netlist analysis and the 6T reference
# ---------------------------------------------------------------------------

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise QcError(f"cannot read number {text!r}")
    return float(match.group(1)) * _SCALE.get(match.group(2) or "", 1.0)


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    kind: str       # "n" or "p"
    width: float
    length: float
    line: str

    def channel(self):
        return frozenset((self.drain, self.source))


def subckt_lines(netlist, cell=CELL):
    """Logical lines of one subcircuit: comments dropped, continuations joined."""
    logical = []
    for raw in netlist.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and logical:
            logical[-1] += " " + line.lstrip()[1:].strip()
        else:
            logical.append(line.strip())
    start = None
    for k, line in enumerate(logical):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", cell.lower()]:
            start = k
        elif start is not None and words and words[0] == ".ends":
            return logical[start], logical[start + 1:k]
    raise QcError(f"subcircuit {cell} not found in the netlist")


def parse_mos(line):
    words = line.split()
    name = words[0]
    if name[0].lower() not in "xm":
        return None
    positional = [w for w in words[1:] if "=" not in w]
    params = {}
    for w in words[1:]:
        if "=" in w:
            key, value = w.split("=", 1)
            params[key.lower()] = value
    if len(positional) < 5:
        return None
    model = positional[4].lower()
    if "nmos" in model or model.startswith("nfet"):
        kind = "n"
    elif "pmos" in model or model.startswith("pfet"):
        kind = "p"
    else:
        return None
    if "w" not in params or "l" not in params:
        raise QcError(f"device {name} has no w or l")
    drain, gate, source = (n.lower() for n in positional[:3])
    return Mos(name, drain, gate, source, kind,
               spice_number(params["w"]), spice_number(params["l"]), line)


def storage_nodes(header, devices):
    """q and qb: the inner ends of the access devices on bl and blb."""
    ports = [w.lower() for w in header.split()[2:]]
    if len(ports) != len(PORTS):
        raise QcError(f"{CELL} has ports {ports}, expected {list(PORTS)}")
    bl, blb, wl = ports[0], ports[1], ports[2]
    found = {}
    for line_port, node_name in ((bl, "q"), (blb, "qb")):
        access = [m for m in devices
                  if m.kind == "n" and m.gate == wl and line_port in m.channel()]
        if len(access) != 1:
            raise QcError(f"expected one access device on {line_port}, found {len(access)}")
        (inner,) = access[0].channel() - {line_port}
        found[node_name] = inner
    return found["q"], found["qb"], ports


def derive_6t(netlist, cell=CELL, reference=REFERENCE):
    """The 6T reference: the AS8 cell less its extra inverter.

    Rule: on node q sit exactly two NMOS and exactly two PMOS with the gate on
    qb and the channel between q and the ground or supply port. These are the
    q-side inverter of the 6T and the extra inverter in parallel with it. Of
    each pair, the device with the smaller W/L belongs to the extra inverter
    (hn narrower than nl, hp longer than pl). Anything else is an error: a
    different count, or a pair of equal W/L.

    Returns the text of subcircuit `reference`, the names of the two removed
    devices, and the storage node names (q, qb).
    """
    header, body = subckt_lines(netlist, cell)
    devices = [m for m in (parse_mos(line) for line in body) if m is not None]
    q, qb, ports = storage_nodes(header, devices)
    supply, ground = ports[3], ports[4]

    removed = []
    for kind, rail in (("n", ground), ("p", supply)):
        pair = [m for m in devices
                if m.kind == kind and m.gate == qb and m.channel() == frozenset((q, rail))]
        if len(pair) != 2:
            raise QcError(f"expected two {kind.upper()}MOS from q to {rail} with the gate on "
                          f"{qb}, found {len(pair)}: no single extra inverter")
        strength = [m.width / m.length for m in pair]
        if math.isclose(strength[0], strength[1], rel_tol=1e-6):
            raise QcError(f"{pair[0].name} and {pair[1].name} have equal W/L, so the extra "
                          "inverter cannot be told from the 6T inverter")
        removed.append(pair[int(np.argmin(strength))])

    names = {m.name for m in removed}
    kept = [line for line in body if line.split()[0] not in names]
    text = "\n".join([f".subckt {reference} " + " ".join(header.split()[2:])]
                     + kept + [f".ends {reference}", ""])
    return text, [m.name for m in removed], (q, qb)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def read_waveforms(text, expected):
    """Columns of a wrdata file with one scale column and vector names.

    expected lists the vector names after the scale; a missing, extra or
    garbled column is an error.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise QcError("waveform file is empty or truncated")
    names = [n.lower() for n in lines[0].split()]
    wanted = [n.lower() for n in expected]
    if names[1:] != wanted:
        raise QcError(f"waveform columns {names} do not match {wanted}")
    try:
        data = np.array([[float(w) for w in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise QcError(f"garbled waveform data: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise QcError("waveform rows have the wrong number of columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise QcError("waveform time is not increasing")
    return {name: data[:, k] for k, name in enumerate(names)}


def deck_text(amplitudes, header, netlist, reference_file, nodes, waves_file):
    """One transient with every case as its own instance."""
    q, qb = nodes
    lines = ["* qc run", f".include {header}", f".include {netlist}",
             f".include {reference_file}", "",
             "Vdd vdd 0 {vdd}", "Vbl bl 0 {vdd}", "Vwl wl 0 0", ""]
    saved = []
    for case in CASES:
        instance = f"x{case.name}"
        subckt = CELL if case.cell == "as8" else REFERENCE
        lines.append(f"{instance} bl bl wl vdd 0 {subckt}")
        high, low = ("{vdd}", "0") if case.state == 1 else ("0", "{vdd}")
        lines.append(f".ic v({instance}.{q})={high} v({instance}.{qb})={low}")

        struck = f"{instance}.{q if case.node == 'q' else qb}"
        shape = (f"{amplitudes[case.name]:.9e}*(exp(-max(time-{PULSE_START:g},0)/{FALL_TAU:g})"
                 f"-exp(-max(time-{PULSE_START:g},0)/{RISE_TAU:g}))")
        pins = f"{struck} 0" if case.node_high else f"0 {struck}"
        lines.append(f"binj_{case.name} {pins} i={shape}")
        lines.append(f"bmon_{case.name} mon_{case.name} 0 v={shape}")
        saved += [f"v({instance}.{q})", f"v({instance}.{qb})", f"v(mon_{case.name})"]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP:g} {STOP_TIME:g} 0 {MAX_STEP:g}",
              f"wrdata {waves_file} " + " ".join(saved), "rusage time", "quit 0", ".endc", ".end", ""]
    return "\n".join(lines), saved


def run_ngspice(deck_path, workdir):
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(deck_path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise QcError(f"ngspice exited with {result.returncode} on {deck_path}")
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "timestep too small" in line.lower()]
    if errors:
        raise QcError(f"ngspice reported an error on {deck_path}: {errors[0].strip()}")


class Simulator:
    """The simulate callback of the bisection, one ngspice run per call.

    Every case is its own instance in the one transient, so the eight
    searches advance together and the bench costs STEPS + 2 runs.
    """

    def __init__(self, workdir, header, netlist, supply):
        self.workdir = workdir
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.runs = 0
        with open(netlist) as handle:
            reference, self.removed, self.nodes = derive_6t(handle.read())
        self.reference_file = os.path.join(workdir, "reference_6t.spice")
        with open(self.reference_file, "w") as handle:
            handle.write(reference)

    def __call__(self, amplitudes):
        self.runs += 1
        deck = os.path.join(self.workdir, f"qc_run{self.runs:02d}.sp")
        waves = f"qc_run{self.runs:02d}.txt"
        text, saved = deck_text(amplitudes, self.header, self.netlist, self.reference_file,
                                self.nodes, waves)
        with open(deck, "w") as handle:
            handle.write(text)
        waves_path = os.path.join(self.workdir, waves)
        if os.path.exists(waves_path):
            os.remove(waves_path)
        run_ngspice(deck, self.workdir)
        if not os.path.exists(waves_path):
            raise QcError(f"ngspice wrote no waveforms for {deck}")
        with open(waves_path) as handle:
            columns = read_waveforms(handle.read(), saved)
        time = columns["time"]
        if time[-1] < 0.999 * STOP_TIME:
            raise QcError(f"transient of {deck} stopped at {time[-1]:g} s")

        outcomes = {}
        for case in CASES:
            q, qb, current = (columns[name.lower()] for name in saved[3 * CASES.index(case):
                                                                     3 * CASES.index(case) + 3])
            try:
                outcomes[case.name] = outcome(time, q, qb, current, case.state, self.supply)
            except QcError as error:
                raise QcError(f"{case.name} in {deck}: {error}") from None
        return outcomes


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def figures(results, low, high):
    """The printed lines, from the bisection results by case name."""
    charges = {}
    for case in CASES:
        best = results[case.name][2]
        if not best.flipped or best.charge is None:
            raise QcError(f"{case.name}: no flipping run to take Qc from")
        charges[case] = best.charge
    hardened, worst = ratios(charges)
    lines = [f"ratio_hardened = {hardened:.4f}", f"ratio_worst = {worst:.4f}"]
    lines += [f"qc_{case.name}_fc = {charges[case] * 1e15:.4f}" for case in CASES]
    lines += [f"bracket_low_fc = {pulse_charge(low) * 1e15:.4f}",
              f"bracket_high_fc = {pulse_charge(high) * 1e15:.4f}",
              f"resolution_fc = {pulse_charge(high - low) * 1e15 / 2 ** STEPS:.6f}"]
    return lines
