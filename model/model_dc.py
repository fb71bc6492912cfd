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

# the deck averages the codes registered at falling edges 18 to 145 and starts the
# integrators at x1 = kf2 u and x2 = (1 + k0 - c1 kf2) u / c2, 0.3 V a unit, u = 2 dc_fs
FIRST_CODE = 18
CODES = 128
X1_PER_FS = 1.5
X2_PER_FS = 0.382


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

    # signoff names a header file for a deck's post script but does not write it, so we take
    # the corner's lines that it put above the cells in this run's own deck
    environment = dict(os.environ)
    if not Path(environment.get("SIGNOFF_HEADER", "")).is_file():
        deck = (work / "run.sp").read_text().splitlines()
        if ".include cells.spice" not in deck:
            sys.exit("model_dc: no header file and no cells include in run.sp")
        header = work / "corner_header.spice"
        header.write_text("\n".join(deck[1:deck.index(".include cells.spice")]) + "\n")
        environment["SIGNOFF_HEADER"] = str(header)

    params = work / "params_dc.txt"
    subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), "--dc", str(params)], check=True,
                   env=environment)

    # a transient has no device noise and an ideal clock, so neither has the model here
    codes = model_bench.run_model(work, "model", params, clocks=FIRST_CODE + CODES + 1, dc_fs=f"{dc_fs:.9g}",
                                  x1_init=f"{X1_PER_FS * dc_fs:.9g}", x2_init=f"{X2_PER_FS * dc_fs:.9g}",
                                  jitter_rms=0, noise_on=0)
    if codes.size < FIRST_CODE + CODES:
        sys.exit(f"model_dc: model wrote {codes.size} codes, {FIRST_CODE + CODES} needed")
    model_mean = float(np.mean(codes[FIRST_CODE:FIRST_CODE + CODES]))

    print(f"model_mean_code = {model_mean:.4f}")
    print(f"model_error_pct = {100 * abs(model_mean - transistor_mean) / 28:.4f}")


if __name__ == "__main__":
    main()
