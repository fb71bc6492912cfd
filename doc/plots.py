#!/usr/bin/env python3
"""Datasheet plots from a model_curves run and a bias_startup run."""
import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import spectrum  # noqa: E402

FS = 2.56e6
RECORD = 2 ** 15
TONE = 13 * FS / RECORD
TARGET_DB = 68.0
RAMP_US = 10.0
STARTUP_LIMIT_US = 20.0
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
DPI = 100


def save(figure, path):
    """PNG through a 64-colour palette, which keeps a plot of a noisy spectrum small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    print(f"plots: {path} ({path.stat().st_size // 1024} kB)")


def run_folder(folder, marker, depth=1):
    """The one folder under a signoff --out folder that holds the marker file, depth levels up."""
    found = {path.parents[depth - 1] for path in Path(folder).rglob(marker)}
    if len(found) != 1:
        sys.exit(f"plots: expected one run with {marker} under {folder}, found {len(found)}")
    return found.pop()


def read_curves(path):
    rows = list(csv.DictReader(open(path, newline="")))
    if not rows:
        sys.exit(f"plots: {path} is empty")
    curves = {}
    for row in rows:
        key = (row["curve"], row["loop"], float(row["jitter_ns"]) if row["curve"] == "level" else None)
        x = float(row["jitter_ns"] if row["curve"] == "jitter" else row["level_dbfs"])
        curves.setdefault(key, []).append((x, float(row["sndr_db"])))
    return {key: np.array(sorted(points)) for key, points in curves.items()}


def crossing(points, level):
    """First jitter at which the SNDR falls to level, linear between points, or None."""
    for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
        if y0 >= level > y1:
            return x0 + (y0 - level) * (x1 - x0) / (y0 - y1)
    return None


def sndr_at(points, jitter):
    found = points[np.isclose(points[:, 0], jitter), 1]
    if found.size != 1:
        sys.exit(f"plots: a jitter curve has no point at {jitter:g} ns")
    return float(found[0])


def plot_spectrum(folder, out):
    codes = spectrum.read_codes(folder / "level_-3dbfs_2ns.txt")[-RECORD:]
    if codes.size != RECORD:
        sys.exit(f"plots: level_-3dbfs_2ns.txt holds {codes.size} codes, {RECORD} needed")
    frequency, level = spectrum.spectrum(codes, FS)
    sndr, signal = spectrum.sndr_db(codes, FS, TONE)
    figure, axes = plt.subplots(figsize=(7, 3.8))
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    axes.axvline(20e3, color="gray", linestyle="--", linewidth=0.8)
    axes.text(21e3, -10, "20 kHz", color="gray", fontsize=8)
    axes.set_xlim(100, FS / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS (tone level)")
    axes.set_title(f"-3 dBFS at {TONE:.1f} Hz, 2 ns rms jitter, tt: SNDR {sndr:.1f} dB", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, out / "spectrum.png")
    return sndr, signal


def plot_level(curves, out):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    for jitter, style in ((0.0, "o-"), (2.0, "s-")):
        points = curves.get(("level", "split", jitter))
        if points is None:
            sys.exit(f"plots: curves.csv has no level curve at {jitter:g} ns")
        axes.plot(points[:, 0], points[:, 1], style, markersize=3, label=f"{jitter:g} ns rms jitter")
    axes.axhline(TARGET_DB, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR against input level, 1 kHz, tt (model)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out / "sndr_level.png")


def plot_jitter(curves, out):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    results = {}
    for loop, label in (("split", "split loop (FIR 1, 2, 1)"), ("conventional", "conventional (FIR bypassed)")):
        points = curves.get(("jitter", loop, None))
        if points is None:
            sys.exit(f"plots: curves.csv has no jitter curve for the {loop} loop")
        axes.plot(points[:, 0], points[:, 1], "o-", markersize=3, label=label)
        results[loop] = points
    axes.axhline(TARGET_DB, color="gray", linestyle="--", linewidth=0.8)
    axes.axvline(2.0, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Clock jitter, rms edge deviation (ns)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR against jitter, -3 dBFS 1 kHz, tt (model)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out / "sndr_jitter.png")
    return results


def read_currents(path):
    """wrdata writes a time column before each vector: time iref time imain time ifast."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        sys.exit(f"plots: {path} does not hold three vectors against time")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def plot_powerup(folder, out):
    figure, panels = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    names = ["reference current", "main DAC full scale", "fast DAC full scale"]
    for corner in CORNERS:
        path = folder / corner / "bias_currents.txt"
        if not path.is_file():
            sys.exit(f"plots: {path} not found")
        time, *currents = read_currents(path)

        # every point of a 5 ns step is more than a 7 inch plot can show
        keep = slice(None, None, 4)
        for axes, current in zip(panels, currents):
            error = 100 * np.abs(current[keep] / current[-1] - 1)
            axes.semilogy(time[keep] * 1e6, np.maximum(error, 1e-3), linewidth=0.9, label=corner)
    for axes, name in zip(panels, names):
        axes.axhline(1.0, color="tab:red", linestyle="--", linewidth=0.8)
        axes.axvline(RAMP_US, color="gray", linestyle=":", linewidth=0.8)
        axes.axvline(RAMP_US + STARTUP_LIMIT_US, color="gray", linestyle="--", linewidth=0.8)
        axes.set_ylim(0.01, 200)
        axes.set_ylabel("error to final (%)")
        axes.set_title(name, fontsize=9)
        axes.grid(True, linewidth=0.3)
    panels[0].legend(fontsize=8, ncol=4, loc="upper right")
    panels[-1].set_xlim(0, 60)
    panels[-1].set_xlabel("Time from the start of the 10 us supply ramp (us)")
    figure.tight_layout()
    save(figure, out / "powerup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", type=Path, help="--out folder of the model_curves run")
    parser.add_argument("bias", type=Path, help="--out folder of the bias_startup run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    curves_folder = run_folder(arguments.curves, "curves.csv")
    curves = read_curves(curves_folder / "curves.csv")
    sndr, signal = plot_spectrum(curves_folder, arguments.out)
    plot_level(curves, arguments.out)
    results = plot_jitter(curves, arguments.out)
    plot_powerup(run_folder(arguments.bias, "bias_currents.txt", depth=2), arguments.out)

    print(f"spectrum: SNDR {sndr:.2f} dB, tone {signal:.2f} dBFS")
    for loop, points in results.items():
        falls = crossing(points, TARGET_DB)
        where = f"{falls:.2f} ns" if falls is not None else f"not within 0 to {points[-1, 0]:g} ns"
        print(f"{loop}: falls to {TARGET_DB:g} dB at {where}")
    for jitter in (2.0, 4.0):
        sndr = [sndr_at(results[loop], jitter) for loop in ("split", "conventional")]
        print(f"at {jitter:g} ns: split {sndr[0]:.2f} dB, conventional {sndr[1]:.2f} dB, "
              f"difference {sndr[0] - sndr[1]:.2f} dB")


if __name__ == "__main__":
    main()
