# ---------------------------------------------------------------------------
# sweep.py      block runs over the supply range at one corner
# ---------------------------------------------------------------------------
"""Model access time and split of every code at five supplies, at the
corner's process and temperature, for the datasheet plots."""

import os
from pathlib import Path

import numpy as np

from brusram import blocks, model, agreement, stimulus
from brusram.stimulus import MeasureError

SUPPLIES = (1.08, 1.14, 1.20, 1.26, 1.32)


def main():
    try:
        env = stimulus.environment()
        temp = float(os.environ["SIGNOFF_TEMP"])
        header_text = Path(env["header"]).read_text()
        runs = [blocks.BlockRun(vdd, temp, f"v{vdd:.2f}", tuple(range(stimulus.CODES))) for vdd in SUPPLIES]
        blocks.run_all(runs, header_text, env["netlist"], env["folder"])
        fits = [model.fit_access(agreement.access_parameters(run.reads)) for run in runs]
    except (KeyError, ValueError, MeasureError, model.ModelError) as error:
        stimulus.fail(str(error))
    codes = np.arange(stimulus.CODES)
    for run, fitted in zip(runs, fits):
        measured = blocks.summary(run.reads)
        for code in codes:
            tag = f"v{round(run.vdd * 100)}_c{code}"
            stimulus.figure(f"split_{tag}_mv", fitted.split(code) * 1e3)
            stimulus.figure(f"access_{tag}_ns", fitted.t_access(code) * 1e9)
            stimulus.figure(f"block_split_{tag}_mv", measured["split"][code] * 1e3)
            stimulus.figure(f"block_access_{tag}_ns", measured["access"][code] * 1e9)


if __name__ == "__main__":
    main()
