# ---------------------------------------------------------------------------
# plot_read.py    read cycle plot from a trim run
# ---------------------------------------------------------------------------
"""Plot one read cycle of the macro from a trim run's waveform file.

Usage: PYTHONPATH=. .venv/bin/python doc/plot_read.py WAVES.txt CYCLE doc/read_cycle.png
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from brusram import stimulus  # noqa: E402


def main(wave_file, cycle, output):
    waves = stimulus.read_waves(wave_file)
    timing = stimulus.Timing(vdd=float(waves["v(clk_pin)"].max()))
    start = timing.rise(cycle) - 0.5e-9
    stop = start + 3.5e-9
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    t_ns = (time[window] - timing.rise(cycle)) * 1e9

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    top, middle, bottom = axes
    top.plot(t_ns, waves["v(clk_pin)"][window], label="clk")
    for word in range(stimulus.WORDS):
        trace = waves[f"v(xm.wl{word})"][window]
        if trace.max() > 0.5 * timing.vdd:
            top.plot(t_ns, trace, label=f"wl{word}")
    top.plot(t_ns, waves["v(xm.sae)"][window], label="sae")
    top.plot(t_ns, waves["v(xm.pre_n)"][window], label="pre_n")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=7, ncol=2)

    middle.plot(t_ns, waves["v(xm.xarray.bl0)"][window], label="bl0")
    middle.plot(t_ns, waves["v(xm.xarray.blb0)"][window], label="blb0")
    middle.plot(t_ns, waves["v(xm.xarray.xcol0.xsense_sense)"][window], "--", label="latch")
    middle.plot(t_ns, waves["v(xm.xarray.xcol0.xsense_senseb)"][window], "--", label="latch b")
    middle.set_ylabel("V")
    middle.legend(loc="lower right", fontsize=7, ncol=2)

    for bit in (0, 1):
        bottom.plot(t_ns, waves[f"v(dout{bit})"][window], label=f"dout{bit}")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from clk rise (ns)")
    bottom.legend(loc="right", fontsize=7)

    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3])
