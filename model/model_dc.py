#!/usr/bin/env python3
"""Post script of modulator_dc: the model at the same corner and DC input, against the transistors."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = model_bench.ROOT
MODEL = model_bench.MODEL

# the deck starts both integrators railed against the input, 1.2 V differential, and averages
# the codes registered at falling edges first_code_edge on
RAIL = 1.2
CODES = 128


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        sys.exit(f"model_dc: {name} not found once in run.log")
    return float(found[0])


def main():
    if not MODEL.exists():
        sys.exit(f"model_dc: {MODEL} not built (make model-bin)")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    log = (work / "run.log").read_text()
    transistor_mean = figure(log, "mean_code")
    dc_fs = (figure(log, "ideal_code") - 14) / 28

    environment = model_bench.corner_environment(work)
    params = work / "params_dc.txt"
    subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), "--dc", str(params)], check=True,
                   env=environment)
    measured = dict(line.split() for line in params.read_text().splitlines())
    first, count = int(figure(log, "first_code_edge")), CODES

    # A transient has no device noise and an ideal clock, so neither has the model here. The
    # model's amplifiers start at their swing where the transistors start beyond it.
    rail = -float(np.sign(dc_fs))
    x1_init = rail * min(RAIL, float(measured["ota1_swing"]))
    x2_init = rail * min(RAIL, float(measured["ota2_swing"]))
    codes = model_bench.run_model(work, "model", params, clocks=first + count + 1, dc_fs=f"{dc_fs:.9g}",
                                  x1_init=f"{x1_init:.9g}", x2_init=f"{x2_init:.9g}", jitter_rms=0, noise_on=0)
    if codes.size < first + count:
        sys.exit(f"model_dc: model wrote {codes.size} codes, {first + count} needed")
    model_mean = float(np.mean(codes[first:first + count]))

    print(f"model_mean_code = {model_mean:.4f}")
    print(f"model_error_pct = {100 * abs(model_mean - transistor_mean) / 28:.4f}")


if __name__ == "__main__":
    main()
