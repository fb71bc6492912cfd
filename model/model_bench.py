#!/usr/bin/env python3
"""Model bench: characterise the blocks at this corner and sample, run the model, print figures."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "obj" / "model_tb"

FS = 2.56e6
RECORD = 2 ** 15
SETTLE = 512
# 13 bins of a 2^15 record, the coherent tone nearest 1 kHz
TONE = 13 * FS / RECORD
JITTER = 2e-9
LEVELS = [-3.0, -1.0]
SMALL_TONE = -60.0
BURST_CLOCKS = 400
RECOVERY_WINDOW = 300


def run_model(work, name, params, **settings):
    """Run the model binary with plusargs, return its codes."""
    work = work.resolve()
    out = work / f"{name}.txt"
    arguments = [str(MODEL), f"+model_params={Path(params).resolve()}", f"+out={out}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(arguments, cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"model_bench: model run {name} failed, see {name}.log")
    return spectrum.read_codes(out)


def corner_environment(work):
    """The environment for a block characterisation from a deck's post script. signoff names a
    header file for a post script but does not write it, so we take the corner's lines that it
    put above the cells in the run's own deck."""
    environment = dict(os.environ)
    if not Path(environment.get("SIGNOFF_HEADER", "")).is_file():
        deck = (work / "run.sp").read_text().splitlines()
        if ".include cells.spice" not in deck:
            sys.exit("model_bench: no header file and no cells include in run.sp")
        header = work / "corner_header.spice"
        header.write_text("\n".join(deck[1:deck.index(".include cells.spice")]) + "\n")
        environment["SIGNOFF_HEADER"] = str(header)
    return environment


def tone_record(work, params, level, jitter, name):
    codes = run_model(work, name, params, clocks=SETTLE + RECORD, amplitude_dbfs=level,
                      frequency=TONE, jitter_rms=jitter, jitter_seed=1, noise_seed=1)
    return codes[-RECORD:]


# clocks until the code leaves 0 and 28 for good, counted from a start line
def clocks_railed(codes, start):
    railed = np.flatnonzero((codes[start:] == 0) | (codes[start:] == 28))
    return int(railed[-1]) + 1 if railed.size else 0


def main():
    if not MODEL.exists():
        sys.exit(f"model_bench: {MODEL} not built (make model-bin)")
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = work / "params.txt"
    subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), str(params)], check=True)
    measured = dict(line.split() for line in params.read_text().splitlines())

    # headline figures at 2 ns rms jitter
    records = {level: tone_record(work, params, level, JITTER, f"tone_{level:g}dbfs") for level in LEVELS}
    sndr, _ = spectrum.sndr_db(records[-3.0], FS, TONE)
    harmonic_levels, _ = spectrum.harmonics(records[-3.0], FS, TONE)
    peak, peak_level = spectrum.peak_sndr(list(records.values()), FS, TONE)
    small = tone_record(work, params, SMALL_TONE, JITTER, "tone_small")
    dr = spectrum.dr_db(small, FS, TONE)

    # A loop stuck at one code has no noise at all, so the small tone must be there first.
    _, small_level = spectrum.sndr_db(small, FS, TONE)
    if abs(small_level - SMALL_TONE) > 1.0:
        print(f"model_bench: the {SMALL_TONE:g} dBFS tone reads {small_level:.1f} dBFS, no dynamic range", file=sys.stderr)
        dr = 0.0
    clean = tone_record(work, params, -3.0, 0.0, "tone_-3dbfs_nojitter")
    sndr_clean, _ = spectrum.sndr_db(clean, FS, TONE)

    # recovery from railed integrators, zero input; codes of line 2 on follow the reset
    recovery = {}
    for sign1, name1 in ((1, "p"), (-1, "n")):
        for sign2, name2 in ((1, "p"), (-1, "n")):
            name = f"railed_{name1}{name2}"
            codes = run_model(work, name, params, clocks=RECOVERY_WINDOW,
                              x1_init=sign1 * float(measured["ota1_swing"]), x2_init=sign2 * float(measured["ota2_swing"]),
                              jitter_rms=JITTER, jitter_seed=1, noise_seed=1)
            recovery[name] = clocks_railed(codes, 2)

    # and after a +2 dBFS burst, counted from the burst's last clock
    codes = run_model(work, "burst", params, clocks=BURST_CLOCKS + RECOVERY_WINDOW, burst_clocks=BURST_CLOCKS,
                      burst_dbfs=2.0, frequency=TONE, jitter_rms=JITTER, jitter_seed=1, noise_seed=1)
    recovery["burst"] = clocks_railed(codes, BURST_CLOCKS + 1)

    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_nojitter_db = {sndr_clean:.2f}")
    print(f"hd2_dbc = {harmonic_levels[2]:.2f}")
    print(f"hd3_dbc = {harmonic_levels[3]:.2f}")
    print(f"jitter_loss_db = {sndr_clean - sndr:.2f}")
    print(f"dr_db = {dr:.2f}")
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"peak_level_dbfs = {peak_level:.2f}")
    for name, clocks in recovery.items():
        print(f"recovery_{name}_clocks = {clocks}")
    print(f"recovery_clocks = {max(recovery.values())}")


if __name__ == "__main__":
    main()
