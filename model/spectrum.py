"""SNDR, dynamic range and plot spectra of the modulator's output codes."""
from pathlib import Path

import numpy as np

FS = 2.56e6
BAND = 20e3
MAX_CODE = 28
FULL_SCALE = 14  # codes, amplitude of a 0 dBFS sine
MIN_BAND_BINS = 8

# 4-term Blackman-Harris, 92 dB sidelobes
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)

# A tone half a bin off its nearest bin keeps its main lobe within these 4 bins each side
# but leaks about -87 dBc into the noise, which shows above about 80 dB SNDR. A coherent
# tone leaks nothing.
LOBE = 4
HARMONIC_LOBE = 3


def window(length):
    """Periodic Blackman-Harris, so a coherent tone or DC spreads over exactly 3 bins each side."""
    phase = 2 * np.pi * np.arange(length) / length
    terms = [(-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS)]
    return np.sum(terms, axis=0)


def noise_bandwidth(length):
    """Equivalent noise bandwidth of the window in bins."""
    weights = window(length)
    return length * np.sum(weights ** 2) / np.sum(weights) ** 2


def read_codes(path):
    """Codes from a text file of one integer a line."""
    text = Path(path).read_text()
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    # a writer that stopped early leaves the last line without its newline
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line {text.splitlines()[-1]!r} is truncated (no newline)")

    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            codes.append(int(line))
        except ValueError:
            raise ValueError(f"{path}, line {number}: garbled code {line!r}") from None
    return np.array(codes)


def checked_record(codes, fs, band):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("empty record (expected a one-dimensional array of codes)")
    if np.isnan(codes).any():
        raise ValueError(f"NaN in record at index {np.flatnonzero(np.isnan(codes))[0]}")

    fractional = np.flatnonzero(codes != np.round(codes))
    if fractional.size:
        raise ValueError(f"non-integer code {codes[fractional[0]]:g} at index {fractional[0]}")

    outside = np.flatnonzero((codes < 0) | (codes > MAX_CODE))
    if outside.size:
        raise ValueError(f"code {codes[outside[0]]:g} at index {outside[0]} is outside 0 to {MAX_CODE}")

    length = codes.size
    if length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two")

    if not 0 < band <= fs / 2:
        raise ValueError(f"band {band:g} Hz is not within 0 to fs/2 = {fs / 2:g} Hz")
    band_bins = band * length / fs
    if band_bins < MIN_BAND_BINS:
        raise ValueError(f"record of {length} codes is too short: the band holds {band_bins:g} bins, "
                         f"at least {MIN_BAND_BINS} are needed")
    return codes


def bin_levels(codes, fs=FS, band=BAND):
    """Power per bin from DC to fs/2, relative to a full-scale sine, read as the sine at that bin."""
    codes = checked_record(codes, fs, band)
    samples = (codes - codes.mean()) / FULL_SCALE
    weights = window(samples.size)
    amplitude = 2 * np.abs(np.fft.rfft(samples * weights)) / np.sum(weights)
    return amplitude ** 2


def spectrum(codes, fs=FS, band=BAND):
    """Frequency and dBFS of each bin from DC to fs/2. A full-scale sine peaks at 0 dBFS."""
    levels = bin_levels(codes, fs, band)
    frequency = np.arange(levels.size) * fs / (2 * (levels.size - 1))
    return frequency, 10 * np.log10(np.maximum(levels, 1e-30))


def tone_bin(f_signal, band, bin_width, edge):
    """Bin nearest the tone, refused unless its main lobe clears DC's lobe and the band edge.
    Returns the bin and whether the tone sits exactly on it (coherent)."""
    if not 0 < f_signal <= band:
        raise ValueError(f"tone at {f_signal:g} Hz is outside the band 0 to {band:g} Hz")

    # A coherent tone's peak is its own bin. Otherwise the peak is searched one bin either
    # side, which needs one more bin of room each way.
    nearest = int(round(f_signal / bin_width))
    coherent = abs(f_signal / bin_width - nearest) < 1e-6
    search = 0 if coherent else 1
    lowest = 2 * LOBE + 1 + search
    highest = edge - LOBE - search
    if nearest < lowest:
        raise ValueError(f"tone at {f_signal:g} Hz is too close to DC for its main lobe "
                         f"(lowest {lowest * bin_width:g} Hz at this length)")
    if nearest > highest:
        raise ValueError(f"tone at {f_signal:g} Hz is too close to the band edge for its main lobe "
                         f"(highest {highest * bin_width:g} Hz at this length)")
    return nearest, coherent


def band_powers(codes, fs, f_signal, band=BAND):
    """Signal power and in-band noise-and-distortion power, each relative to a full-scale sine."""
    levels = bin_levels(codes, fs, band)
    length = 2 * (levels.size - 1)
    bin_width = fs / length
    edge = int(band / bin_width)
    nearest, coherent = tone_bin(f_signal, band, bin_width, edge)
    peak = nearest if coherent else nearest - 1 + int(np.argmax(levels[nearest - 1:nearest + 2]))
    enbw = noise_bandwidth(length)

    # in-band bins run from the first past DC's lobe up to and including the edge bin
    signal = np.sum(levels[peak - LOBE:peak + LOBE + 1]) / enbw
    in_band = np.sum(levels[LOBE + 1:edge + 1]) / enbw
    noise = in_band - signal
    return signal, noise


def harmonics(codes, fs, f_signal, band=BAND, orders=(2, 3)):
    """Level of each in-band harmonic of a coherent tone in dBc, and the in-band power in dBFS
    outside the lobes of DC, the tone and its in-band harmonics, as ({order: dbc}, noise_dbfs)."""
    levels = bin_levels(codes, fs, band)
    length = 2 * (levels.size - 1)
    bin_width = fs / length
    edge = int(band / bin_width)
    peak, coherent = tone_bin(f_signal, band, bin_width, edge)
    if not coherent:
        raise ValueError(f"tone at {f_signal:g} Hz is not on a bin; harmonics need a coherent tone")
    enbw = noise_bandwidth(length)

    # the harmonics of a tone on a bin sit on bins too, so each spreads over exactly 3 bins
    # each side; the noise in those 7 bins counts with the harmonic
    def lobe(centre, width):
        return np.sum(levels[centre - width:centre + width + 1]) / enbw

    signal = lobe(peak, LOBE)
    in_band_orders = [order for order in range(2, edge // peak + 1) if order * peak + HARMONIC_LOBE <= edge]
    for order in orders:
        if order not in in_band_orders:
            raise ValueError(f"harmonic {order} of {f_signal:g} Hz lies outside the band")
    found = {order: float(10 * np.log10(lobe(order * peak, HARMONIC_LOBE) / signal)) for order in in_band_orders}
    noise = (np.sum(levels[LOBE + 1:edge + 1]) / enbw - signal
             - sum(lobe(order * peak, HARMONIC_LOBE) for order in in_band_orders))
    return {order: found[order] for order in orders}, float(10 * np.log10(noise))


def sndr_db(codes, fs, f_signal, band=BAND):
    """SNDR in the band 0 to band and the tone's level in dBFS, as (sndr_db, signal_dbfs)."""
    signal, noise = band_powers(codes, fs, f_signal, band)
    sndr = float(10 * np.log10(signal / noise))
    signal_dbfs = float(10 * np.log10(signal))
    return sndr, signal_dbfs


def dr_db(codes, fs, f_signal, band=BAND):
    """Dynamic range is the power of a full-scale sine over the in-band noise and distortion
    of a record with a small tone (-60 dBFS at 1 kHz, say)."""
    _, noise = band_powers(codes, fs, f_signal, band)
    return float(10 * np.log10(1 / noise))


def peak_sndr(records, fs, f_signal, band=BAND):
    """Largest SNDR over records at several levels of one tone, as (sndr_db, signal_dbfs)."""
    if len(records) == 0:
        raise ValueError("no records for peak SNDR")
    results = [sndr_db(codes, fs, f_signal, band) for codes in records]
    return max(results, key=lambda result: result[0])
