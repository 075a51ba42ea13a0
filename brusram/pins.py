# ---------------------------------------------------------------------------
# pins.py    setup and hold time at the macro's input pins
# ---------------------------------------------------------------------------
"""Setup and hold time of en, we, addr and din, from block runs of the input
registers.

Each run drives the macro level's registers (clock buffer, clock wire, clock
gates, the en flip-flop and the register bits with their clock pairs)
through kit buffers, as the macro runs drive the macro,
with the self-timing on clk_i, en_q and we_q as in the macro. Five cycles
register a write, a read, a write, an idle cycle and a read, so that en, we,
every address bit and every din bit change both ways next to a registering
edge, every pin at once. The cycle is 3 ns, shorter than the macro's,
because only the registers' capture is judged and it ends within 1.5 ns of
the edge.

hold: the inputs for the next cycle change a time t after the rising edge of
clk at its pin. A run passes when every register takes the value of its own
cycle, with no second crossing, and every clock gate pulses once on exactly
the cycles that enable it. The hold time is the least passing t, found by
bisection over a range whose low end is taken to fail and whose high end to
pass, and given as the passing end of the last interval. Neither end is run,
so the bench stops with an error unless some run passed and some run failed:
a search that never flipped has judged nothing.

setup: the inputs for a cycle change a time s before its rising edge, and
the setup time is the least passing s, found the same way.

The controller's constraint file promises that its outputs change no earlier
than the negative of their least output delay after the clock edge; the hold
margin is that time less the hold time.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from brusram import stimulus
from brusram.stimulus import MeasureError, crossings, node, read, value_at, write

ROOT = stimulus.ROOT
LEVEL = ROOT / "levels" / "brusram.sp"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"

OPS = [write(5, 0x5555), read(10), write(10, 0xAAAA), stimulus.idle(), read(5)]

# Change times searched, in seconds from the edge, and the bisection steps
SEARCH = (-0.5e-9, 1.5e-9)
STEPS = 6        # 2 ns / 2^6, about 31 ps


def timing(vdd):
    """A 3 ns cycle after a 0.5 ns ramp and 0.5 ns of idle with clk low."""
    return stimulus.Timing(vdd=vdd, period=3e-9, ramp=0.5e-9, settle=0.5e-9)


# After an edge a register output must have settled by this time, and must
# not cross 50% of vdd more than once within it.
SETTLE = 1.5e-9

REGISTER_NETS = ["en_q", "we_q"] + [f"a_q{i}" for i in range(4)] + [f"d_q{i}" for i in range(stimulus.BITS)]
GATE_NETS = ["xc.gclk_addr", "gclk_din"]


# ---------------------------------------------------------------------------
# Pins and expected register states
# ---------------------------------------------------------------------------


def pin_levels(ops):
    """Logic level of en, we, addr and din for each cycle.

    din is the complement of the cycle before on cycles that do not write,
    so that it changes after every write edge.
    """
    levels = []
    din = 0
    for op in ops:
        din = op.data if op.kind == "write" else din ^ 0xFFFF
        levels.append({"en": op.kind != "idle", "we": op.kind == "write",
                       "addr": op.address if op.kind != "idle" else (levels[-1]["addr"] if levels else 0) ^ 0xF,
                       "din": din})
    return levels


def expected_states(ops):
    """Register contents after each edge, and which clock gates pulse at it."""
    state = {}
    states, pulses = [], []
    for pins in pin_levels(ops):
        state["en_q"] = int(pins["en"])
        if pins["en"]:
            state["we_q"] = int(pins["we"])
            for i in range(4):
                state[f"a_q{i}"] = (pins["addr"] >> i) & 1
        if pins["en"] and pins["we"]:
            for i in range(stimulus.BITS):
                state[f"d_q{i}"] = (pins["din"] >> i) & 1
        states.append(dict(state))
        pulses.append({"xc.gclk_addr": int(pins["en"]), "gclk_din": int(pins["en"] and pins["we"])})
    return states, pulses


def change_times(timing, cycles, after=None, before=None):
    """Time at which the inputs of each cycle are applied."""
    times = [0.0]
    for cycle in range(1, cycles):
        if after is not None:
            times.append(timing.rise(cycle - 1) + after)
        else:
            times.append(timing.rise(cycle) - before)
    return times


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def deck(ops, timing, times, header, netlist, trim):
    vdd = timing.vdd
    levels = pin_levels(ops)
    lines = ["* brusram input register run", f".include {header}", f".include {netlist}", f".include {LEVEL}"]

    lines.append("\n* supplies")
    lines.append(f"Vdd vdd 0 {timing.supply()}")
    lines.append(f"Vbench vbench 0 {vdd}")

    lines.append("\n* inputs through kit buffers, as in the macro runs")
    lines.append(f"Vclk clk_src 0 {stimulus.pwl(stimulus.clock_wave(len(ops), timing), timing.edge)}")
    lines.append("Xbuf_clk clk_pin clk_src vbench 0 sg13g2_buf_1")
    waves = {"en": [], "we": []}
    waves.update({f"addr{i}": [] for i in range(4)})
    waves.update({f"din{i}": [] for i in range(stimulus.BITS)})
    for at, pins in zip(times, levels):
        waves["en"].append((at, vdd if pins["en"] else 0.0))
        waves["we"].append((at, vdd if pins["we"] else 0.0))
        for i in range(4):
            waves[f"addr{i}"].append((at, vdd if (pins["addr"] >> i) & 1 else 0.0))
        for i in range(stimulus.BITS):
            waves[f"din{i}"].append((at, vdd if (pins["din"] >> i) & 1 else 0.0))
    for name, points in waves.items():
        lines.append(f"V{name} {name}_src 0 {stimulus.pwl(points, timing.edge)}")
        lines.append(f"Xbuf_{name} {name}_pin {name}_src vbench 0 sg13g2_buf_1")
    for i in range(3):
        lines.append(f"Xbuf_trim{i} trim{i} {'vbench' if (trim >> i) & 1 else '0'} vbench 0 sg13g2_buf_1")

    lines.append("\n* the macro level's input registers, and the self-timing that clk_i, en_q and we_q drive")
    lines.append("Xc clk_pin en_pin we_pin " + " ".join(f"addr{i}_pin" for i in range(4))
                 + " clk_i gclk_din en_q we_q " + " ".join(f"a_q{i}" for i in range(4)) + " vdd 0 control_registers")
    lines.append("Xd gclk_din " + " ".join(f"din{i}_pin" for i in range(stimulus.BITS)) + " "
                 + " ".join(f"d_q{i}" for i in range(stimulus.BITS)) + " vdd 0 data_registers")
    lines.append("Xtiming clk_i en_q we_q trim0 trim1 trim2 wle rowen pre_n sae wen vdd 0 self_timing")

    saved = ["v(clk_pin)"] + [f"v({net})" for net in REGISTER_NETS + GATE_NETS]
    lines += stimulus.control(saved, timing.stop(len(ops)))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------


def edges(waves, timing, cycles):
    """Rising edges of clk at the pin, 50% of vdd, one for each cycle."""
    found = crossings(waves["time"], node(waves, "v(clk_pin)"), timing.vdd / 2, 0.0, timing.stop(cycles), +1)
    if len(found) != cycles:
        raise MeasureError(f"{len(found)} rising clk edges at the pin for {cycles} cycles")
    return found


def faults(waves, ops, timing):
    """Register and clock gate faults of one run, as text; none when it passed."""
    states, pulses = expected_states(ops)
    time = waves["time"]
    rises = edges(waves, timing, len(ops))
    half = timing.vdd / 2
    found = []
    for cycle, rise in enumerate(rises):
        end = rises[cycle + 1] if cycle + 1 < len(rises) else timing.stop(len(ops))
        for net in REGISTER_NETS:
            if net not in states[cycle]:
                continue
            signal = node(waves, f"v({net})")
            want = states[cycle][net]
            level = value_at(time, signal, rise + SETTLE)
            if (level > half) != bool(want) or min(level, timing.vdd - level) > 0.1 * timing.vdd:
                found.append(f"cycle {cycle}: {net} at {level:.3f} V, wanted {want}")
                continue
            if len(crossings(time, signal, half, rise + SETTLE, end)) != 0:
                found.append(f"cycle {cycle}: {net} moves after the settle time")
            if cycle > 0 and net in states[cycle - 1]:
                moves = len(crossings(time, signal, half, rise, rise + SETTLE))
                if moves != int(states[cycle - 1][net] != want):
                    found.append(f"cycle {cycle}: {net} crosses 50% {moves} times after the edge")
        for net in GATE_NETS:
            signal = node(waves, f"v({net})")
            start = rise - (rise - rises[cycle - 1]) / 2 if cycle > 0 else 0.0
            count = len(crossings(time, signal, half, start, start + timing.period, +1))
            if count != pulses[cycle][net]:
                found.append(f"cycle {cycle}: {net} pulses {count} times, wanted {pulses[cycle][net]}")
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


@dataclass
class Bench:
    header: str
    netlist: str
    folder: Path
    timing: stimulus.Timing
    trim: int

    def run(self, name, times):
        """One ngspice run; the list of faults, empty when it passed."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck(OPS, self.timing, times, self.header, self.netlist, self.trim))
        wave_file = folder / "waves.txt"
        if wave_file.exists():
            wave_file.unlink()
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise MeasureError(f"ngspice failed in {folder} (exit {status})")
        waves = stimulus.read_waves(wave_file)
        if waves["time"][-1] < self.timing.stop(len(OPS)) - 1e-12:
            raise MeasureError(f"ngspice stopped early in {folder}")
        return faults(waves, OPS, self.timing)


def search(bench, kind, log):
    """Least passing change time after (hold) or before (setup) the edge, in seconds."""
    def runs(value):
        key = "after" if kind == "hold" else "before"
        times = change_times(bench.timing, len(OPS), **{key: value})
        found = bench.run(f"{kind}_{value * 1e12:+.0f}ps", times)
        log.append(f"{kind} {value * 1e12:+7.1f} ps: " + ("pass" if not found else "; ".join(found[:3])))
        return not found

    low, high = SEARCH
    passed = failed = False
    for _ in range(STEPS):
        middle = (low + high) / 2
        if runs(middle):
            high, passed = middle, True
        else:
            low, failed = middle, True
    if not passed:
        raise MeasureError(f"{kind}: no run passed; every change from {low * 1e9:+.3f} ns of the edge failed")
    if not failed:
        raise MeasureError(f"{kind}: no run failed, down to a change {high * 1e9:+.3f} ns from the edge, "
                           "so the search never found the edge of the window")
    return high


LEAST_OUTPUT_DELAY = re.compile(r"^\s*set_output_delay\b.*\s-min\s+(\S+)\s+\$macro_inputs\s*$")


def promised_hold(path=CONSTRAINTS):
    """The hold time that the controller's constraint file gives the macro's
    inputs: the negative of the one least output delay that it sets on
    $macro_inputs, in seconds."""
    values = [match.group(1) for line in Path(path).read_text().splitlines()
              if (match := LEAST_OUTPUT_DELAY.match(line))]
    if len(values) != 1:
        raise MeasureError(f"{path} sets {len(values)} least output delays on $macro_inputs, expected one")
    try:
        return -float(values[0]) * 1e-9
    except ValueError:
        raise MeasureError(f"least output delay {values[0]!r} in {path} is not a number") from None
