# ---------------------------------------------------------------------------
# test_pins.py    known answers for the pin setup and hold search
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from brusram import pins, stimulus
from brusram.stimulus import MeasureError, Timing

CASES = Path(__file__).resolve().parent / "cases" / "sdc"
VDD = 1.2


def test_promised_hold_of_the_shipped_constraints():
    assert pins.promised_hold() == pytest.approx(0.75e-9)


def test_a_file_without_the_macro_inputs_line_fails():
    with pytest.raises(MeasureError):
        pins.promised_hold(CASES / "least_delay_on_all_outputs.sdc")


def test_expected_states_follow_the_enables():
    states, pulses = pins.expected_states(pins.OPS)
    assert states[0]["we_q"] == 1 and sum(states[0][f"a_q{i}"] << i for i in range(4)) == 5
    assert sum(states[0][f"d_q{i}"] << i for i in range(16)) == 0x5555
    # the read keeps the data registers and takes its own address
    assert states[1]["we_q"] == 0 and sum(states[1][f"a_q{i}"] << i for i in range(4)) == 10
    assert sum(states[1][f"d_q{i}"] << i for i in range(16)) == 0x5555
    # the idle cycle keeps address and we
    assert states[3]["en_q"] == 0 and states[3]["we_q"] == states[2]["we_q"]
    assert [p["xc.gclk_addr"] for p in pulses] == [1, 1, 1, 0, 1]
    assert [p["gclk_din"] for p in pulses] == [1, 0, 1, 0, 0]


def test_din_changes_after_every_write_edge():
    levels = pins.pin_levels(pins.OPS)
    for cycle, op in enumerate(pins.OPS[:-1]):
        if op.kind == "write":
            assert levels[cycle + 1]["din"] == levels[cycle]["din"] ^ 0xFFFF


def ideal_waves(timing, states, pulses, wrong=None):
    """Register outputs that settle 0.3 ns after each edge, and gate pulses."""
    cycles = len(states)
    time = np.arange(0, timing.stop(cycles), 5e-12)
    waves = {"time": time, "v(clk_pin)": np.zeros_like(time)}
    for cycle in range(cycles):
        rise = timing.rise(cycle)
        high = (time >= rise) & (time < rise + timing.duty * timing.period)
        waves["v(clk_pin)"][high] = VDD
    for net in pins.REGISTER_NETS:
        signal = np.zeros_like(time)
        for cycle, state in enumerate(states):
            value = state[net]
            if wrong == (cycle, net):
                value = 1 - value
            signal[time >= timing.rise(cycle) + 0.3e-9] = VDD * value
        waves[f"v({net})"] = signal
    for net in pins.GATE_NETS:
        signal = np.zeros_like(time)
        for cycle, pulse in enumerate(pulses):
            if pulse[net]:
                rise = timing.rise(cycle)
                signal[(time >= rise + 0.2e-9) & (time < rise + 1.5e-9)] = VDD
        waves[f"v({net})"] = signal
    return waves


def test_ideal_registers_pass_and_a_wrong_capture_fails():
    timing = pins.timing(VDD)
    states, pulses = pins.expected_states(pins.OPS)
    assert pins.faults(ideal_waves(timing, states, pulses), pins.OPS, timing) == []
    found = pins.faults(ideal_waves(timing, states, pulses, wrong=(1, "we_q")), pins.OPS, timing)
    assert any("we_q" in fault for fault in found)


def test_an_extra_gate_pulse_fails():
    timing = pins.timing(VDD)
    states, pulses = pins.expected_states(pins.OPS)
    pulses[1] = dict(pulses[1], gclk_din=1)
    waves = ideal_waves(timing, states, pulses)
    assert any("gclk_din" in fault for fault in pins.faults(waves, pins.OPS, timing))


class Threshold:
    """A stand-in bench that passes once the inputs change late enough."""
    def __init__(self, least):
        self.least = least
        self.timing = pins.timing(VDD)

    def run(self, name, times):
        after = times[1] - self.timing.rise(0)
        return [] if after >= self.least else ["fails"]


def test_search_brackets_the_threshold_from_above():
    found = pins.search(Threshold(0.4e-9), "hold", [])
    assert 0.4e-9 <= found <= 0.4e-9 + (pins.SEARCH[1] - pins.SEARCH[0]) / 2 ** pins.STEPS


def test_search_with_no_passing_run_fails():
    with pytest.raises(MeasureError):
        pins.search(Threshold(5e-9), "hold", [])


def test_search_with_no_failing_run_fails():
    with pytest.raises(MeasureError):
        pins.search(Threshold(-5e-9), "hold", [])


def test_inputs_change_the_hold_time_after_the_edge():
    timing = Timing(vdd=VDD, hold=0.1e-9)
    assert timing.input_change(2) == pytest.approx(timing.rise(1) + 0.1e-9)
    assert Timing(vdd=VDD).input_change(2) == pytest.approx(timing.rise(1) + 6e-9)
