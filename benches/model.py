# ---------------------------------------------------------------------------
# model.py      model against the macro at one corner
# ---------------------------------------------------------------------------

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from brusram import blocks, model, qc, stimulus
from brusram.stimulus import MeasureError
from brusram.trim import production_code
from brusram.agreement import (HEAVIEST_ROW, LIGHTEST_ROW, access_parameters, block_and_offset, macro_figures,
                               macro_ops, read_failure, soft_error_inputs, split_error)


def main():
    try:
        env = stimulus.environment()
        temp = float(os.environ["SIGNOFF_TEMP"])
        folder = env["folder"]
        header_text = Path(env["header"]).read_text()
        production = production_code()
        run = blocks.BlockRun(env["vdd"], temp, "blocks")
        ops, timed = macro_ops(production)
        timing = stimulus.Timing(vdd=env["vdd"])
        with ThreadPoolExecutor(max_workers=3) as pool:
            block_job = pool.submit(block_and_offset, run, header_text, env)
            macro_job = pool.submit(stimulus.run, ops, timing, production, "macro")
            soft_job = pool.submit(soft_error_inputs, env["netlist"], folder / "qc", env["vdd"])
            offset_mean = block_job.result()
            result = macro_job.result()
            areas, reference_areas, cell_qc, reference_qc = soft_job.result()

        fitted = model.fit_access(access_parameters(run.reads))
        if result.errors:
            raise MeasureError(f"the macro misread {result.errors} bits, so its access time means nothing")
        macro_access, macro_split = macro_figures(result, ops, timing, timed)
        reads = [op for op in ops if op.kind == "read"]
        rows = np.array([reads[index].address for index in timed])
        codes = np.array([reads[index].trim for index in timed])
        predicted_access = fitted.t_access(codes)
        predicted_split = fitted.split(codes)
        access_error = model.relative_error(predicted_access, macro_access)
        worst_split = split_error(predicted_split, macro_split)
        ser = model.ser_relative(areas, reference_areas, cell_qc, reference_qc)
        bitline, fail = read_failure(run.reads, production, offset_mean)
    except (KeyError, ValueError, MeasureError, qc.QcError, model.ModelError) as error:
        stimulus.fail(str(error))

    print(f"model: block run at {env['vdd']:g} V, {temp:g} C; macro reads row {HEAVIEST_ROW} at every code "
          f"and row {LIGHTEST_ROW} at code {production}, {len(ops)} cycles; Qs {model.CHARGE_SLOPE * 1e15:g} fC; "
          f"read failure at code {production} against the offset sigma bound of {model.OFFSET_SIGMA * 1e3:g} mV")
    print("row  code  model ns  macro ns  error %  model mV  macro mV  error mV")
    for row, code, model_time, macro_time, model_split, split in zip(rows, codes, predicted_access, macro_access,
                                                                    predicted_split, macro_split):
        print(f"{row:3d}  {code:4d}  {model_time * 1e9:8.3f}  {macro_time * 1e9:8.3f}  "
              f"{(model_time / macro_time - 1) * 100:7.2f}  {model_split * 1e3:8.1f}  {split * 1e3:8.1f}  "
              f"{(model_split - split) * 1e3:8.1f}")
        suffix = f"c{code}" if row == HEAVIEST_ROW else f"light_c{code}"
        if row == HEAVIEST_ROW:
            stimulus.figure(f"access_model_{suffix}_ns", model_time * 1e9)
            stimulus.figure(f"split_model_{suffix}_mv", model_split * 1e3)
        stimulus.figure(f"access_macro_{suffix}_ns", macro_time * 1e9)
        stimulus.figure(f"split_macro_{suffix}_mv", split * 1e3)
        stimulus.figure(f"access_error_{suffix}_pct", abs(model_time / macro_time - 1) * 100)
        stimulus.figure(f"split_error_{suffix}_mv", abs(model_split - split) * 1e3)
    stimulus.figure("access_error_pct", access_error * 100)
    stimulus.figure("split_error_mv", worst_split * 1e3)
    stimulus.figure("t_wl_ns", fitted.t_wl * 1e9)
    stimulus.figure("t_out_ns", fitted.t_out * 1e9)
    stimulus.figure("sae_slope_ps", fitted.sae_line[1] * 1e12)
    stimulus.figure("sense_tau_ps", fitted.sense_law[1] * 1e12)
    stimulus.figure("ser_relative", ser)
    stimulus.figure("offset_mean_mv", offset_mean * 1e3)
    for stored in (1, 0):
        stimulus.figure(f"bitline_split_stored{stored}_mv", bitline[stored] * 1e3)
    stimulus.figure("read_fail_log10", fail)
    for key in sorted(areas):
        node, state = key
        stimulus.figure(f"area_{node}_state{state}_um2", areas[key] * 1e12)
        stimulus.figure(f"qc_{node}_state{state}_fc", cell_qc[key] * 1e15)
        stimulus.figure(f"qc6t_{node}_state{state}_fc", reference_qc[key] * 1e15)
    stimulus.figure("cpu_s", stimulus.cpu_seconds())


if __name__ == "__main__":
    main()
