"""Spectral code against synthetic records of known SNDR."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import spectrum  # noqa: E402

FS = 2.56e6
BAND = 20e3
MID = 14
FULL_SCALE = 14


def tone(length, cycles, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def coherent_cycles(length, frequency):
    """Odd cycle count nearest the frequency, so the codes do not repeat within the record."""
    cycles = round(frequency * length / FS)
    return cycles if cycles % 2 else cycles + 1


def dithered_codes(signal, sigma, seed):
    """Signal around mid-scale plus Gaussian noise, rounded to codes."""
    rng = np.random.default_rng(seed)
    codes = np.round(MID + signal + sigma * rng.standard_normal(signal.size)).astype(int)
    assert codes.min() >= 0 and codes.max() <= 28, "test record clipped"
    return codes


def shaped_codes(signal, seed, offset=0.0):
    """Second-order error-feedback quantizer, so the codes are the signal plus (1 - 1/z)^2 times a
    white error. Triangular dither of +-1 code makes that error's variance exactly 1/4 code^2."""
    rng = np.random.default_rng(seed)
    dither = (rng.random(signal.size) - rng.random(signal.size)).tolist()
    codes = []
    last = before = 0.0
    for value, noise in zip((MID + offset + signal).tolist(), dither):
        target = value - 2 * last + before
        code = math.floor(target + noise + 0.5)
        before, last = last, code - target
        codes.append(code)
    codes = np.array(codes)
    assert codes.min() >= 0 and codes.max() <= 28, "test record clipped"
    return codes


def white_noise_power(sigma):
    """In-band power of Gaussian noise plus the rounding's 1/12 code^2, in codes^2."""
    return (sigma ** 2 + 1 / 12) * BAND / (FS / 2)


def shaped_noise_power():
    """In-band power of (1 - 1/z)^2 shaping of a white error of 1/4 code^2, in codes^2."""
    edge = 2 * np.pi * BAND / FS
    integral = 3 * edge / 8 - np.sin(edge) / 2 + np.sin(2 * edge) / 16
    return 0.25 * 16 / np.pi * integral


def power_db(ratio):
    return 10 * np.log10(ratio)


class Records:
    """Records shared between tests, each made once."""
    long_length = 2 ** 20
    short_length = 2 ** 18
    cache = {}

    @classmethod
    def get(cls, name):
        if name not in cls.cache:
            cls.cache[name] = getattr(cls, name)()
        return cls.cache[name]

    @classmethod
    def white(cls):
        cycles = coherent_cycles(cls.long_length, 1e3)
        return dithered_codes(tone(cls.long_length, cycles, 7), 1.0, seed=11), cycles * FS / cls.long_length

    @classmethod
    def white_noncoherent(cls):
        signal = 7 * np.sin(2 * np.pi * 1e3 * np.arange(cls.long_length) / FS)
        return dithered_codes(signal, 1.0, seed=12), 1e3

    @classmethod
    def shaped(cls):
        cycles = coherent_cycles(cls.long_length, 1e3)
        return shaped_codes(tone(cls.long_length, cycles, 7), seed=13), cycles * FS / cls.long_length

    @classmethod
    def shaped_third(cls):
        cycles = coherent_cycles(cls.short_length, 1e3)
        signal = tone(cls.short_length, cycles, 7) + tone(cls.short_length, 3 * cycles, 7e-3)
        return shaped_codes(signal, seed=13), cycles * FS / cls.short_length

    @classmethod
    def shaped_small(cls):
        cycles = coherent_cycles(cls.long_length, 1e3)
        return shaped_codes(tone(cls.long_length, cycles, 14e-3), seed=14), cycles * FS / cls.long_length

    @classmethod
    def shaped_edge_spur(cls):
        cycles = coherent_cycles(cls.short_length, 1e3)
        edge_cycles = round(BAND * cls.short_length / FS)
        signal = tone(cls.short_length, cycles, 7) + tone(cls.short_length, edge_cycles, 0.07)
        return shaped_codes(signal, seed=15), cycles * FS / cls.short_length

    @classmethod
    def shaped_levels(cls):
        cycles = coherent_cycles(cls.short_length, 1e3)
        amplitudes = [0.14, 7, 1.4]
        records = [shaped_codes(tone(cls.short_length, cycles, amplitude), seed=16 + index)
                   for index, amplitude in enumerate(amplitudes)]
        return records, cycles * FS / cls.short_length


class KnownSndr(unittest.TestCase):

    def test_white_noise(self):
        codes, frequency = Records.get("white")
        expected = power_db(7 ** 2 / 2 / white_noise_power(1.0))
        sndr, level = spectrum.sndr_db(codes, FS, frequency, BAND)
        self.assertAlmostEqual(sndr, expected, delta=0.3)
        self.assertAlmostEqual(level, power_db((7 / FULL_SCALE) ** 2), delta=0.02)

    def test_noncoherent_tone(self):
        codes, frequency = Records.get("white_noncoherent")
        expected = power_db(7 ** 2 / 2 / white_noise_power(1.0))
        sndr, level = spectrum.sndr_db(codes, FS, frequency, BAND)
        self.assertAlmostEqual(sndr, expected, delta=0.3)
        self.assertAlmostEqual(level, power_db((7 / FULL_SCALE) ** 2), delta=0.05)

    # Shaped noise sits mostly in the top octave of the band, so fewer bins average it and
    # its estimate scatters about 0.13 dB rms over seeds. These tests allow 0.4 dB.
    def test_shaped_noise(self):
        codes, frequency = Records.get("shaped")
        expected = power_db(7 ** 2 / 2 / shaped_noise_power())
        sndr, level = spectrum.sndr_db(codes, FS, frequency, BAND)
        self.assertAlmostEqual(sndr, expected, delta=0.4)
        self.assertAlmostEqual(level, power_db((7 / FULL_SCALE) ** 2), delta=0.02)

    def test_third_harmonic(self):
        codes, frequency = Records.get("shaped_third")
        noise = shaped_noise_power() / (7 ** 2 / 2)
        expected = -power_db(noise + 1e-6)
        sndr, _ = spectrum.sndr_db(codes, FS, frequency, BAND)
        self.assertAlmostEqual(sndr, expected, delta=0.1)
        self.assertLess(sndr, 60.1)

    def test_spur_on_band_edge_bin(self):
        # A spur centred on the edge bin counts with that bin and the lobe below it, which for any
        # symmetric window is half its power plus half its centre bin.
        codes, frequency = Records.get("shaped_edge_spur")
        weights = spectrum.window(codes.size)
        enbw = codes.size * np.sum(weights ** 2) / np.sum(weights) ** 2
        counted = (1 + 1 / enbw) / 2
        expected = power_db(7 ** 2 / (0.07 ** 2 * counted + 2 * shaped_noise_power()))
        sndr, _ = spectrum.sndr_db(codes, FS, frequency, BAND)
        self.assertAlmostEqual(sndr, expected, delta=0.1)


class DynamicRange(unittest.TestCase):

    def test_small_tone(self):
        codes, frequency = Records.get("shaped_small")
        expected = power_db(FULL_SCALE ** 2 / 2 / shaped_noise_power())
        self.assertAlmostEqual(spectrum.dr_db(codes, FS, frequency, BAND), expected, delta=0.4)

    def test_small_tone_level(self):
        codes, frequency = Records.get("shaped_small")
        _, level = spectrum.sndr_db(codes, FS, frequency, BAND)
        self.assertAlmostEqual(level, -60, delta=0.1)


class PeakSndr(unittest.TestCase):

    def test_largest_in_either_order(self):
        records, frequency = Records.get("shaped_levels")
        single = [spectrum.sndr_db(codes, FS, frequency, BAND)[0] for codes in records]
        self.assertEqual(len(set(np.round(single, 3))), 3)
        for order in (records, records[::-1], records[1:] + records[:1]):
            sndr, level = spectrum.peak_sndr(order, FS, frequency, BAND)
            self.assertEqual(sndr, max(single))
            self.assertAlmostEqual(level, power_db((7 / FULL_SCALE) ** 2), delta=0.02)

    def test_no_records(self):
        with self.assertRaisesRegex(ValueError, "no records"):
            spectrum.peak_sndr([], FS, 1e3, BAND)


class Spectrum(unittest.TestCase):
    length = 2 ** 16

    def test_full_scale_peak(self):
        cycles = coherent_cycles(self.length, 1e3)
        codes = np.round(MID + tone(self.length, cycles, FULL_SCALE)).astype(int)
        frequency, dbfs = spectrum.spectrum(codes, FS, BAND)
        peak = np.argmax(dbfs)
        self.assertEqual(peak, cycles)
        self.assertAlmostEqual(frequency[peak], cycles * FS / self.length)
        self.assertAlmostEqual(dbfs[peak], 0, delta=0.05)
        self.assertEqual(frequency[-1], FS / 2)

    def test_offset_record_peaks_at_tone(self):
        cycles = coherent_cycles(self.length, 1e3)
        codes = shaped_codes(tone(self.length, cycles, 1.4), seed=21, offset=2.5)
        _, dbfs = spectrum.spectrum(codes, FS, BAND)
        self.assertEqual(np.argmax(dbfs), cycles)
        self.assertAlmostEqual(dbfs[cycles], -20, delta=0.05)


class Refusals(unittest.TestCase):
    length = 2 ** 16

    def setUp(self):
        self.codes = shaped_codes(tone(self.length, coherent_cycles(self.length, 1e3), 7), seed=31)
        self.frequency = coherent_cycles(self.length, 1e3) * FS / self.length
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "codes.txt"

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, pattern, codes=None, frequency=None):
        codes = self.codes if codes is None else codes
        frequency = self.frequency if frequency is None else frequency
        with self.assertRaisesRegex(ValueError, pattern):
            spectrum.sndr_db(codes, FS, frequency, BAND)

    def test_file_round_trip(self):
        self.path.write_text("".join(f"{code}\n" for code in self.codes))
        codes = spectrum.read_codes(self.path)
        np.testing.assert_array_equal(codes, self.codes)
        self.assertEqual(spectrum.sndr_db(codes, FS, self.frequency, BAND),
                         spectrum.sndr_db(self.codes, FS, self.frequency, BAND))

    def test_truncated_file(self):
        text = "".join(f"{code}\n" for code in self.codes)
        self.path.write_text(text[:-2])
        with self.assertRaisesRegex(ValueError, "truncated"):
            spectrum.read_codes(self.path)

    def test_garbled_line(self):
        lines = [f"{code}\n" for code in self.codes]
        lines[1000] = "1%3\n"
        self.path.write_text("".join(lines))
        with self.assertRaisesRegex(ValueError, "line 1001: garbled"):
            spectrum.read_codes(self.path)

    def test_fractional_line(self):
        self.path.write_text("14\n13.5\n")
        with self.assertRaisesRegex(ValueError, "line 2: garbled"):
            spectrum.read_codes(self.path)

    def test_empty_file(self):
        self.path.write_text("")
        with self.assertRaisesRegex(ValueError, "empty file"):
            spectrum.read_codes(self.path)

    def test_truncated_record(self):
        self.refused("not a power of two", codes=self.codes[:self.length - 300])

    def test_not_power_of_two(self):
        self.refused("not a power of two", codes=np.full(3 * 2 ** 14, MID))

    def test_short_record(self):
        self.refused("too short", codes=self.codes[:512])

    def test_code_above_range(self):
        codes = self.codes.copy()
        codes[77] = 29
        self.refused("code 29 at index 77 is outside 0 to 28", codes=codes)

    def test_code_below_range(self):
        codes = self.codes.copy()
        codes[5] = -1
        self.refused("outside 0 to 28", codes=codes)

    def test_non_integer_code(self):
        codes = self.codes.astype(float)
        codes[9] += 0.5
        self.refused("non-integer code", codes=codes)

    def test_nan(self):
        codes = self.codes.astype(float)
        codes[3] = np.nan
        self.refused("NaN", codes=codes)

    def test_empty_record(self):
        self.refused("empty record", codes=np.array([]))

    def test_tone_outside_band(self):
        self.refused("outside the band", frequency=25e3)
        self.refused("outside the band", frequency=-1e3)

    def test_tone_near_dc(self):
        self.refused("too close to DC", frequency=300.0)

    def test_tone_near_band_edge(self):
        self.refused("too close to the band edge", frequency=19.9e3)

    def test_spectrum_checks_too(self):
        with self.assertRaisesRegex(ValueError, "outside 0 to 28"):
            spectrum.spectrum(np.full(self.length, 30), FS, BAND)


class CoherentLowTone(unittest.TestCase):
    """A 2^12 record with its tone at bin 9, so that the second and third harmonics (bins 18 and
    27) fall in the 20 kHz band, as in the transistor spectrum."""

    length = 4096
    cycles = 9

    def frequency(self, cycles=None):
        return (self.cycles if cycles is None else cycles) * FS / self.length

    def record(self, second, third, seed=21):
        signal = (tone(self.length, self.cycles, 7) + tone(self.length, 2 * self.cycles, second, 1.1)
                  + tone(self.length, 3 * self.cycles, third, 0.7))
        return shaped_codes(signal, seed=seed)

    def test_sndr_at_bin_nine(self):
        codes = dithered_codes(tone(self.length, self.cycles, 7), 1.0, seed=22)
        sndr, level = spectrum.sndr_db(codes, FS, self.frequency(), BAND)
        self.assertAlmostEqual(level, power_db((7 / FULL_SCALE) ** 2), delta=0.1)

        # the noise counts in bins 5 to 32 less the tone's 9, of the 2048 from DC to fs/2
        noise = (1.0 + 1 / 12) * 19 / 2048
        self.assertAlmostEqual(sndr, power_db(7 ** 2 / 2 / noise), delta=1.0)

    def test_noncoherent_tone_near_dc_refused(self):
        codes = dithered_codes(tone(self.length, 9.4, 7), 1.0, seed=23)
        with self.assertRaisesRegex(ValueError, "too close to DC"):
            spectrum.sndr_db(codes, FS, self.frequency(9.4), BAND)

    def test_harmonic_levels(self):
        levels, _ = spectrum.harmonics(self.record(7e-3, 7e-4), FS, self.frequency())
        self.assertAlmostEqual(levels[2], -60.0, delta=0.5)
        self.assertAlmostEqual(levels[3], -80.0, delta=2.0)

    def test_harmonic_levels_in_either_order(self):
        levels, _ = spectrum.harmonics(self.record(7e-4, 7e-3), FS, self.frequency())
        self.assertAlmostEqual(levels[2], -80.0, delta=2.0)
        self.assertAlmostEqual(levels[3], -60.0, delta=0.5)

    def test_noise_leaves_out_tone_and_harmonics(self):
        # Eight white records with strong harmonics: the noise counts in bins 14, 22, 23, 31 and 32
        # alone, of the 2048 from DC to fs/2, the harmonics in their 7 bins each.
        signal = (tone(self.length, self.cycles, 7) + tone(self.length, 2 * self.cycles, 0.7, 1.1)
                  + tone(self.length, 3 * self.cycles, 0.7, 0.7))
        found = [spectrum.harmonics(dithered_codes(signal, 0.5, seed=30 + seed), FS, self.frequency())
                 for seed in range(8)]
        noise = power_db(np.mean([10 ** (result[1] / 10) for result in found]))
        expected = power_db((0.25 + 1 / 12) * 5 / 2048 / (FULL_SCALE ** 2 / 2))
        self.assertAlmostEqual(noise, expected, delta=1.0)
        self.assertAlmostEqual(np.mean([result[0][2] for result in found]), -20.0, delta=0.3)

    def test_harmonic_outside_band_refused(self):
        with self.assertRaisesRegex(ValueError, "outside the band"):
            spectrum.harmonics(self.record(7e-3, 7e-4), FS, self.frequency(), orders=(2, 4))

    def test_noncoherent_tone_refused(self):
        codes = dithered_codes(tone(self.length, 11.4, 7), 1.0, seed=25)
        with self.assertRaisesRegex(ValueError, "not on a bin"):
            spectrum.harmonics(codes, FS, self.frequency(11.4))


if __name__ == "__main__":
    unittest.main()
