#!/usr/bin/env python3
"""Datasheet curves from the model at one corner: SNDR against jitter for the split loop and
the conventional loop (FIR bypassed), SNDR against input level, and the -3 dBFS spectrum."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench as bench  # noqa: E402
import spectrum  # noqa: E402

JITTERS = [0.0, 0.5e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 6e-9, 8e-9, 10e-9, 12e-9]
LEVELS = [-80.0, -70.0, -60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -6.0, -3.0, -2.0, -1.0, 0.0]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    params = work / "params.txt"
    subprocess.run([sys.executable, str(bench.ROOT / "model" / "characterise.py"), str(params)], check=True)

    rows = ["curve,loop,jitter_ns,level_dbfs,sndr_db"]
    for loop, bypass in (("split", 0), ("conventional", 1)):
        for jitter in JITTERS:
            codes = bench.run_model(work, f"{loop}_{jitter * 1e9:g}ns", params, clocks=bench.SETTLE + bench.RECORD,
                                    amplitude_dbfs=-3.0, frequency=bench.TONE, jitter_rms=jitter,
                                    jitter_seed=1, noise_seed=1, fir_bypass=bypass)[-bench.RECORD:]
            sndr, _ = spectrum.sndr_db(codes, bench.FS, bench.TONE)
            rows.append(f"jitter,{loop},{jitter * 1e9:g},-3,{sndr:.2f}")
            label = f"{jitter * 1e9:g}".replace(".", "p")
            print(f"sndr_{loop}_{label}ns_db = {sndr:.2f}")

    for jitter in (0.0, 2e-9):
        for level in LEVELS:
            codes = bench.tone_record(work, params, level, jitter, f"level_{level:g}dbfs_{jitter * 1e9:g}ns")
            sndr, _ = spectrum.sndr_db(codes, bench.FS, bench.TONE)
            rows.append(f"level,split,{jitter * 1e9:g},{level:g},{sndr:.2f}")

    (work / "curves.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
