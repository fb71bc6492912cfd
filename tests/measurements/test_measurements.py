"""The benches' shared measurements (benches/measure) against decks of known answer."""
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# the start-up lines that signoff gives ngspice for SKY130
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
                   r"|^Warning(?: from checkvalid|: (?:upper|lower) limit| : IC on non-existent node)", re.MULTILINE)
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


class Run:
    """One batch run of a test deck, after edits that must each match at least once."""

    def __init__(self, deck, edits=()):
        text = (HERE / deck).read_text()
        for old, new in edits:
            if callable(old):
                text = old(text)
                continue
            if old not in text:
                raise ValueError(f"{deck}: {old!r} is not in the deck")
            text = text.replace(old, new)
        text = text.replace("$ROOT", str(ROOT))
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, ".spiceinit").write_text(SPICEINIT)
            Path(folder, deck).write_text(text)
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, SPICE_USERINIT_DIR=folder))
        self.deck = deck
        self.returncode = done.returncode
        self.log = done.stdout + done.stderr
        self.figures = {}
        for name, value in FIGURE.findall(done.stdout):
            self.figures.setdefault(name, []).append(float(value))

    def values(self, name):
        if name not in self.figures:
            raise AssertionError(f"{self.deck}: {name} not printed\n{self.log[-2000:]}")
        return self.figures[name]

    def value(self, name):
        values = self.values(name)
        if len(values) != 1:
            raise AssertionError(f"{self.deck}: {name} printed {len(values)} times")
        return values[0]


class MeasurementCase(unittest.TestCase):
    deck = None

    def run_deck(self, *edits):
        return Run(self.deck, edits)

    def assertClean(self, run):
        """Ran to the end without an error or a warning that would void a signoff run."""
        self.assertEqual(run.returncode, 0, run.log[-2000:])
        self.assertIsNone(ERROR.search(run.log), ERROR.search(run.log) and run.log[-2000:])

    def assertFailed(self, run, figure, message):
        """Quit with an error status and a reason, and printed no number under the figure's name."""
        self.assertNotEqual(run.returncode, 0, run.log[-2000:])
        self.assertNotIn(figure, run.figures)
        self.assertIn(message, run.log)

    def assertNear(self, value, expected, tolerance, name=""):
        self.assertLessEqual(abs(value - expected), tolerance, f"{name} = {value}, expected {expected} +- {tolerance}")


class MeanCodeTest(MeasurementCase):
    deck = "mean_code.sp"
    codes = [3, 27, 14, 20, 9, 25, 6, 17]

    def check(self, run, dc_fs):
        self.assertClean(run)
        mean = np.mean(self.codes)
        ideal = 14 + 28 * dc_fs
        self.assertNear(run.value("mean_code"), mean, 1e-3, "mean_code")
        self.assertNear(run.value("ideal_code"), ideal, 1e-6, "ideal_code")
        self.assertNear(run.value("mean_error_pct"), 100 * abs(mean - ideal) / 28, 5e-3, "mean_error_pct")

    def test_mean_below_ideal(self):
        self.check(self.run_deck(), 0.0625)

    def test_mean_above_ideal(self):
        self.check(self.run_deck((".param dc_fs=0.0625", ".param dc_fs=-0.0625")), -0.0625)

    def test_planted_bit_order_reversed(self):
        run = self.run_deck(("vcode4 code4", "vcode4 codex"), ("vcode0 code0", "vcode0 code4"),
                            ("vcode4 codex", "vcode4 code0"))
        self.assertClean(run)
        self.assertNear(run.value("mean_code"), 17.0, 1e-3)
        with self.assertRaises(AssertionError):
            self.check(run, 0.0625)

    def test_planted_input_sign(self):
        run = self.run_deck(("vfs fs 0 {dc_fs}", "vfs fs 0 {-dc_fs}"))
        self.assertClean(run)
        with self.assertRaises(AssertionError):
            self.check(run, 0.0625)

    def test_planted_supply_doubled(self):
        run = self.run_deck(("vdvdd dvdd 0 {dvdd}", "vdvdd dvdd 0 {2*dvdd}"))
        self.assertClean(run)
        with self.assertRaises(AssertionError):
            self.check(run, 0.0625)

    def test_missing_bit(self):
        run = self.run_deck((lambda text: re.sub(r"(?m)^vcode0 .*\n(\+.*\n)*", "", text), None))
        self.assertFailed(run, "mean_code", "mean_code: mean code or dc_fs not measured")

    def test_missing_input_level(self):
        run = self.run_deck(("vfs fs 0 {dc_fs}", ""))
        self.assertFailed(run, "mean_code", "mean_code: mean code or dc_fs not measured")

    def test_supply_at_zero(self):
        run = self.run_deck(("vdvdd dvdd 0 {dvdd}", "vdvdd dvdd 0 0"))
        self.assertFailed(run, "mean_code", "mean_code: mean code or dc_fs not measured")

    def test_short_window(self):
        run = self.run_deck(("mean_from + 128*390.625e-9", "mean_from + 127*390.625e-9"))
        self.assertFailed(run, "mean_code", "mean_code: the window is not 128 clock periods")

    def test_window_reversed(self):
        run = self.run_deck(("mean_from + 128*390.625e-9", "mean_from - 128*390.625e-9"))
        self.assertFailed(run, "mean_code", "mean_code: the window is not 128 clock periods")


def crossing(response, start=0.0):
    """First falling unity crossing at or above start, and the margin there, on a fine grid."""
    frequency = np.logspace(0, 9, 900001)
    loop = response(1j * frequency)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = np.nonzero((frequency[:-1] >= start) & (gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0][0]
    margin = (phase[index] + 360) % 360 - 180
    below = np.nonzero(phase[index:] <= phase[index] - margin)[0]
    gain_180 = gain_db[index + below[0]] if below.size else None
    return frequency[index], margin, gain_db[0], gain_180


def two_pole(s):
    return 1000 / ((1 + s / 1e3) * (1 + s / 1e6))


def three_pole(s):
    return 1000 / ((1 + s / 1e3) * (1 + s / 3e5) ** 2)


def gain_margin(s):
    return 1000 / ((1 + s / 1e3) * (1 + s / 5e6) ** 2)


def rising(s):
    return 100 * (s / 1e4) / ((1 + s / 1e4) * (1 + s / 1e6) * (1 + s / 1e8))


def notch(s):
    f = s / 1j
    return two_pole(s) * (1 - (f / 100) ** 2 + s / (1e4 * 100)) / (1 - (f / 100) ** 2 + s / 100)


class LoopMarginTest(MeasurementCase):
    deck = "loop_margin.sp"

    def check_two_pole(self, run, prefix="two_pole"):
        unity, margin, gain, _ = crossing(two_pole)
        self.assertNear(run.value(f"{prefix}_fu_hz"), unity, 5e-3 * unity, f"{prefix}_fu_hz")
        self.assertNear(run.value(f"{prefix}_pm_deg"), margin, 0.2, f"{prefix}_pm_deg")
        if prefix == "two_pole":
            self.assertNear(run.value("two_pole_gain_db"), gain, 0.01, "two_pole_gain_db")

    def test_known_loops(self):
        run = self.run_deck()
        self.assertClean(run)
        self.check_two_pole(run)
        self.check_two_pole(run, "sp")

        unity, margin, _, _ = crossing(three_pole)
        self.assertLess(margin, -10)
        self.assertNear(run.value("three_pole_fu_hz"), unity, 5e-3 * unity)
        self.assertNear(run.value("three_pole_pm_deg"), margin, 0.2)

        _, margin, _, gain_180 = crossing(gain_margin)
        self.assertNear(run.value("gain_margin_pm_deg"), margin, 0.2)
        self.assertNear(run.value("gain_margin_gain_180_db"), gain_180, 0.1)

        # turned by +-175 degrees, so that the margin wraps once down and once up
        self.assertNear(run.value("turned_up_pm_deg"), crossing(two_pole)[1] + 175 - 360, 0.2)
        self.assertNear(run.value("turned_down_pm_deg"), crossing(three_pole)[1] - 175 + 360, 0.2)

        unity, margin, _, _ = crossing(rising)
        self.assertGreater(unity, 1e7)
        self.assertNear(run.value("rising_fu_hz"), unity, 5e-3 * unity)
        self.assertNear(run.value("rising_pm_deg"), margin, 0.2)

        unity, margin, _, _ = crossing(notch, 1e3)
        self.assertNear(run.value("notch_fu_hz"), unity, 5e-3 * unity)
        self.assertNear(run.value("notch_pm_deg"), margin, 0.2)
        # the notch's own crossing, found from the start, is steep and only roughly interpolated
        unity = crossing(notch)[0]
        self.assertLess(unity, 200)
        self.assertNear(run.value("notch_first_fu_hz"), unity, 0.05 * unity)

    def test_planted_gain_doubled(self):
        run = self.run_deck(("let a0 = 1000", "let a0 = 2000"))
        self.assertClean(run)
        with self.assertRaises(AssertionError):
            self.check_two_pole(run)

    def test_missing_loop_gain(self):
        run = self.run_deck(("let loop_gain = two_pole\n", ""))
        self.assertFailed(run, "two_pole_pm_deg", "loop_margin: loop_gain or loop_from missing")

    def test_missing_start(self):
        run = self.run_deck(("let loop_gain = two_pole\nlet loop_from = 0\n", "let loop_gain = two_pole\n"))
        self.assertFailed(run, "two_pole_pm_deg", "loop_margin: loop_gain or loop_from missing")

    def test_loop_below_unity(self):
        run = self.run_deck(("let a0 = 1000", "let a0 = 0.5"))
        self.assertFailed(run, "two_pole_pm_deg", "loop_margin: no falling unity crossing")


def last_outside(signal, band=0.01, end_time=40e-6):
    """Last time a signal of time is outside the band about its value at end_time, on a fine grid."""
    time = np.linspace(0, end_time, 4000001)
    values = signal(time)
    error = np.abs(values - values[-1]) / values[-1]
    return time[np.nonzero(error > band)[0][-1]]


def after(time, start, value):
    return np.where(time > start, value, 0.0)


SETTLING = {
    "ref": lambda t: after(t, 10e-6, 1 - np.exp(-(t - 10e-6) / 1e-6)),
    "main": lambda t: after(t, 10e-6, 2 * (1 + np.exp(-(t - 10e-6) / 3e-6))),
    "fast": lambda t: after(t, 10e-6, 0.5 * (1 - np.exp(-(t - 10e-6) / 2e-6) * np.cos(2 * np.pi * 1e6 * (t - 10e-6)))),
    "early": lambda t: 1 - np.exp(-t / 0.5e-6),
}


class SettleTimeTest(MeasurementCase):
    deck = "settle_time.sp"

    def check(self, run, signals=SETTLING):
        self.assertClean(run)
        expected = {name: max(0.0, (last_outside(signal) - 10e-6) * 1e6) for name, signal in signals.items()}
        for name, value in expected.items():
            for measured in run.values(f"{name}_settle_us"):
                self.assertNear(measured, value, 0.01, f"{name}_settle_us")
        self.assertNear(expected["ref"], np.log(100), 0.01)
        self.assertEqual(expected["early"], 0.0)

        # the latest of the four, whichever place it holds in the list
        worst = run.values("settle_us")
        self.assertEqual(len(worst), 3)
        for measured in worst:
            self.assertNear(measured, max(expected.values()), 0.01, "settle_us")

    def test_known_settling(self):
        self.check(self.run_deck())

    def test_planted_slower_main(self):
        run = self.run_deck(("(time-10u)/3u", "(time-10u)/6u"))
        with self.assertRaises(AssertionError):
            self.check(run)

    def test_missing_vector(self):
        run = self.run_deck(("( ref main fast early )", "( ref main fast absent )"))
        self.assertFailed(run, "settle_us", "settle_time: absent missing")

    def test_end_below_floor(self):
        run = self.run_deck(("let settle_floor = 0.1", "let settle_floor = 0.75"))
        self.assertFailed(run, "settle_us", "settle_time: fast missing or ends below")

    def test_flat_vector(self):
        run = self.run_deck(("bearly early 0 v = 1-exp(-time/0.5u)", "bearly early 0 v = 1"))
        self.assertFailed(run, "settle_us", "settle_time: early never leaves the band")

    def test_no_names(self):
        run = self.run_deck(("set settle_names = ( ref main fast early )", "set settle_names = ( )"))
        self.assertFailed(run, "settle_us", "settle_time: no vectors named")

    def test_missing_band(self):
        run = self.run_deck(("let settle_band = 0.01\n", ""))
        self.assertFailed(run, "settle_us", "settle_time: settle_from, settle_band or settle_floor missing")


class BandNoiseTest(MeasurementCase):
    deck = "band_noise.sp"

    def check(self, run):
        """1 MOhm of thermal noise through a 5 kHz pole, referred to a unity-gain input."""
        self.assertClean(run)
        density = 4 * BOLTZMANN * KELVIN * 1e6
        corner = 5e3
        rms = np.sqrt(density * corner * (np.arctan(20e3 / corner) - np.arctan(20 / corner)))
        self.assertNear(run.value("noise_uv_rms"), 1e6 * rms, 0.01 * 1e6 * rms, "noise_uv_rms")
        self.assertNear(run.value("noise_dbfs"), 20 * np.log10(rms / 0.4243), 0.1, "noise_dbfs")
        for frequency, name in ((1e3, "noise_nv_1k"), (1e4, "noise_nv_10k")):
            spot = 1e9 * np.sqrt(density / (1 + (frequency / corner) ** 2))
            self.assertNear(run.value(name), spot, 5e-3 * spot, name)

    def test_known_noise(self):
        self.check(self.run_deck())

    def test_planted_gain_doubled(self):
        run = self.run_deck(("eplus xp 0 in 0 0.5", "eplus xp 0 in 0 1"), ("eminus outn 0 in 0 -0.5", "eminus outn 0 in 0 -1"))
        with self.assertRaises(AssertionError):
            self.check(run)

    def test_missing_source(self):
        run = self.run_deck(("set noise_source = vsig", "set noise_source = vabsent"))
        self.assertFailed(run, "noise_uv_rms", "band_noise: no input-referred noise over the band")

    def test_no_signal_path(self):
        run = self.run_deck(("eplus xp 0 in 0 0.5", "eplus xp 0 in 0 0"), ("eminus outn 0 in 0 -0.5", "eminus outn 0 in 0 0"))
        self.assertFailed(run, "noise_uv_rms", "band_noise: no input-referred noise over the band")


class OffsetBisectionTest(MeasurementCase):
    deck = "offset_bisection.sp"

    def check(self, run, threshold_mv):
        """Ten halvings of 100 mV leave the threshold within half of 0.098 mV."""
        self.assertClean(run)
        self.assertNear(run.value("offset_mv"), threshold_mv, 0.05, "offset_mv")

    def test_positive_offset(self):
        self.check(self.run_deck(), 3.7)

    def test_negative_offset(self):
        self.check(self.run_deck((".param threshold=3.7m", ".param threshold=-21.3m")), -21.3)

    def test_planted_input_doubled(self):
        run = self.run_deck(("{0.6+vos/2+vstep}", "{0.6+vos+vstep}"), ("{0.6-vos/2-vstep}", "{0.6-vos-vstep}"))
        with self.assertRaises(AssertionError):
            self.check(run, 3.7)

    def test_inverted_output(self):
        run = self.run_deck(("> threshold ? v(vdd) : 0", "> threshold ? 0 : v(vdd)"))
        self.assertFailed(run, "offset_mv", "offset_bisection: no threshold within +-50 mV")

    def test_threshold_out_of_range(self):
        run = self.run_deck((".param threshold=3.7m", ".param threshold=80m"))
        self.assertFailed(run, "offset_mv", "offset_bisection: no threshold within +-50 mV")

    def test_missing_output(self):
        run = self.run_deck(("set offset_out = outp", "set offset_out = absent"))
        self.assertFailed(run, "offset_mv", "offset_bisection: no decision read")


def unit_currents(text):
    return np.array([float(value) * 1e-6 for value in re.findall(r"(?m)^iu\d+ 0 d\d+ (\S+)u$", text)])


def scale_units(factor, only=None):
    """Every unit current, or the one numbered only, times factor."""

    def edit(text):
        def scaled(match):
            if only is not None and int(match[1]) != only:
                return match[0]
            return f"iu{match[1]} 0 d{match[1]} {float(match[2]) * factor:.5f}u"

        return re.sub(r"(?m)^iu(\d+) 0 d\d+ (\S+)u$", scaled, text)

    return edit, None


class UnitSigmaTest(MeasurementCase):
    deck = "unit_sigma.sp"

    def check(self, run):
        self.assertClean(run)
        units = unit_currents((HERE / self.deck).read_text())
        self.assertEqual(units.size, 28)
        sigma_pct = 100 * units.std(ddof=1) / units.mean()
        self.assertNear(run.value("unit_sigma_pct"), sigma_pct, 1e-4, "unit_sigma_pct")
        self.assertNear(run.value("unit_current_ua"), 1e6 * units.mean(), 1e-5, "unit_current_ua")

    def test_known_spread(self):
        self.check(self.run_deck())

    def test_planted_one_unit_doubled(self):
        run = self.run_deck(scale_units(2, only=5))
        with self.assertRaises(AssertionError):
            self.check(run)

    def test_planted_all_units_doubled(self):
        run = self.run_deck(scale_units(2))
        with self.assertRaises(AssertionError):
            self.check(run)

    def test_missing_unit(self):
        run = self.run_deck(("vm27 d27 0 0.62\n", ""))
        self.assertFailed(run, "unit_sigma_pct", "unit_sigma: a unit current is missing or not positive")

    def test_reversed_unit(self):
        run = self.run_deck(("iu3 0 d3", "iu3 d3 0"))
        self.assertFailed(run, "unit_sigma_pct", "unit_sigma: a unit current is missing or not positive")

    def test_below_floor(self):
        run = self.run_deck(scale_units(0.5))
        self.assertFailed(run, "unit_sigma_pct", "unit_sigma: unit current")

    def test_missing_count(self):
        run = self.run_deck(("let unit_count = 28\n", ""))
        self.assertFailed(run, "unit_sigma_pct", "unit_sigma: unit_count or unit_floor missing")


class PinOffsetTest(MeasurementCase):
    deck = "pin_offset.sp"

    def check(self, run, offset=2.3e-3, gain=5000):
        """The loop holds the output at gain times the pins' difference less the offset, and the
        pins 1 V apart per volt of output, so the pins settle at offset * gain / (1 + gain)."""
        self.assertClean(run)
        self.assertNear(run.value("offset_mv"), 1e3 * offset * gain / (1 + gain), 1e-4, "offset_mv")
        self.assertNear(run.value("cm_error_mv"), 12.3, 1e-3, "cm_error_mv")

    def test_known_offset(self):
        self.check(self.run_deck())

    def test_planted_offset_doubled(self):
        run = self.run_deck(("vos offset vgn 2.3m", "vos offset vgn 4.6m"))
        with self.assertRaises(AssertionError):
            self.check(run)

    def test_planted_pins_swapped(self):
        run = self.run_deck(("let pin_difference = v(vgp)-v(vgn)", "let pin_difference = v(vgn)-v(vgp)"))
        with self.assertRaises(AssertionError):
            self.check(run)

    def test_output_common_mode_railed(self):
        run = self.run_deck(("vcmref cmref 0 0.6123", "vcmref cmref 0 1.5"))
        self.assertFailed(run, "offset_mv", "pin_offset: operating point out of range")

    def test_output_railed(self):
        run = self.run_deck(("gfbp vgp 0 x1p x1n 10u\ngfbn vgn 0 x1n x1p 10u\n", ""))
        self.assertFailed(run, "offset_mv", "pin_offset: operating point out of range")

    def test_missing_operating_point(self):
        run = self.run_deck(("\nop\n", "\n"))
        self.assertFailed(run, "offset_mv", "pin_offset: operating point out of range or not given")


class CurrentRatioTest(MeasurementCase):
    deck = "current_ratio.sp"

    def test_known_ratio(self):
        run = self.run_deck()
        self.assertClean(run)
        self.assertNear(run.value("ratio_error_pct"), 100 * (1.3 / 1.0 / 1.25 - 1), 1e-6, "ratio_error_pct")

    def test_ratio_below_design(self):
        run = self.run_deck(("inum 0 a 1.3u", "inum 0 a 1.2u"))
        self.assertClean(run)
        self.assertNear(run.value("ratio_error_pct"), 100 * (1.2 / 1.0 / 1.25 - 1), 1e-6, "ratio_error_pct")

    def test_planted_numerator_doubled(self):
        run = self.run_deck(("inum 0 a 1.3u", "inum 0 a 2.6u"))
        self.assertGreater(run.value("ratio_error_pct"), 100)

    def test_planted_swapped(self):
        run = self.run_deck(("let ratio_num = i(vnum)", "let ratio_num = i(vden)"),
                            ("let ratio_den = i(vden)", "let ratio_den = i(vnum)"))
        self.assertLess(run.value("ratio_error_pct"), -30)

    def test_reversed_current(self):
        run = self.run_deck(("inum 0 a 1.3u", "inum a 0 1.3u"))
        self.assertFailed(run, "ratio_error_pct", "current_ratio: a current or the design ratio is missing")

    def test_missing_design(self):
        run = self.run_deck(("let ratio_design = 1.25\n", ""))
        self.assertFailed(run, "ratio_error_pct", "current_ratio: a current or the design ratio is missing")


if __name__ == "__main__":
    unittest.main()
