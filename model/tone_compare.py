#!/usr/bin/env python3
"""Post script of modulator_tone: the transistors' spectrum against the model's, same stimulus."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import spectrum  # noqa: E402

ROOT = model_bench.ROOT
TS = 390.625e-9
FS = 1 / TS


def deck_parameter(deck, name):
    """A parameter's value in the run's deck. signoff writes a setting again after the deck's own
    line, and the last line counts."""
    found = re.findall(rf"^\.param {name}=(\S+)\s*$", deck, re.MULTILINE)
    if not found:
        sys.exit(f"tone_compare: .param {name} not found in run.sp")
    return float(found[-1])


def transistor_codes(work, first, count):
    """Code registered at falling edge k, read 200 ns after the edge at 2 ns + k Ts."""
    raw = np.loadtxt(work / "codes_raw.txt")
    if raw.ndim != 2 or raw.shape[1] != 2:
        sys.exit("tone_compare: codes_raw.txt is not two columns of time and code")
    time, value = raw.T
    edges = np.arange(first, first + count)
    times = edges * TS + 200e-9
    if times[-1] > time[-1]:
        sys.exit(f"tone_compare: the transient ends at {time[-1]:.4g} s, before code {edges[-1]}")
    codes = np.interp(times, time, value)
    rounded = np.round(codes)
    if np.max(np.abs(codes - rounded)) > 0.05:
        sys.exit("tone_compare: a code was read during its change")
    return rounded.astype(int)


def figures(codes, tone_hz):
    sndr, level = spectrum.sndr_db(codes, FS, tone_hz)
    levels, noise = spectrum.harmonics(codes, FS, tone_hz)
    return {"sndr_db": sndr, "signal_dbfs": level, "hd2_dbc": levels[2], "hd3_dbc": levels[3], "noise_dbfs": noise}


def main():
    if not model_bench.MODEL.exists():
        sys.exit(f"tone_compare: {model_bench.MODEL} not built (make model-bin)")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    deck = (work / "run.sp").read_text()
    settle, record = int(deck_parameter(deck, "settle")), int(deck_parameter(deck, "record"))
    tone_bins, level = deck_parameter(deck, "tone_bins"), deck_parameter(deck, "tone_dbfs")
    tone_hz = tone_bins * FS / record
    logged = re.findall(r"^tone_hz = (\S+)$", (work / "run.log").read_text(), re.MULTILINE)
    if len(logged) != 1 or abs(float(logged[0]) - tone_hz) > 1e-6 * tone_hz:
        sys.exit(f"tone_compare: the deck's tone {logged} is not {tone_hz:g} Hz")

    # code 3 is the first after the reset's release, so the record starts settle codes later
    first = 3 + settle
    measured = transistor_codes(work, first, record)

    # the same stimulus on the model, its blocks characterised at this corner and sample, with
    # neither jitter nor noise, because a transient has neither
    environment = model_bench.corner_environment(work)
    params = work / "params.txt"
    subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), str(params)], check=True, env=environment)
    modelled = model_bench.run_model(work, "model_tone", params, clocks=first + record, amplitude_dbfs=level,
                                     frequency=f"{tone_hz:.12g}", jitter_rms=0, noise_on=0)[first:first + record]
    if modelled.size != record:
        sys.exit(f"tone_compare: model wrote {modelled.size} codes of the record, {record} needed")
    (work / "transistor_codes.txt").write_text("".join(f"{code}\n" for code in measured))

    for source, codes in (("transistor", measured), ("model", modelled)):
        for name, value in figures(codes, tone_hz).items():
            print(f"{source}_{name} = {value:.2f}")
    print(f"tone_hz = {tone_hz:.2f}")


if __name__ == "__main__":
    main()
