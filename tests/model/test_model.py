"""The model binary and the model scripts' own measurements, on inputs with a known answer."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import model_dc  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal_params.txt"


def run(params, **settings):
    if not model_bench.MODEL.exists():
        raise FileNotFoundError(f"{model_bench.MODEL} not built (make model-bin)")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "codes.txt"
        arguments = [str(model_bench.MODEL), f"+model_params={params}", f"+out={out}"]
        arguments += [f"+{key}={value}" for key, value in settings.items()]
        result = subprocess.run(arguments, capture_output=True, text=True)
        codes = np.loadtxt(out, dtype=int) if result.returncode == 0 else None
        return result.returncode, codes


class RailedCount(unittest.TestCase):
    def test_last_railed_code(self):
        codes = np.array([14, 28, 28, 14, 0, 14, 14])
        self.assertEqual(model_bench.clocks_railed(codes, 0), 5)
        self.assertEqual(model_bench.clocks_railed(codes, 2), 3)

    def test_both_rails_in_either_order(self):
        self.assertEqual(model_bench.clocks_railed(np.array([0, 28, 14, 14]), 0), 2)
        self.assertEqual(model_bench.clocks_railed(np.array([28, 0, 14, 14]), 0), 2)

    def test_never_railed(self):
        self.assertEqual(model_bench.clocks_railed(np.array([14, 13, 27, 1]), 0), 0)


class DcFigure(unittest.TestCase):
    def test_reads_one_figure(self):
        self.assertEqual(model_dc.figure("a = 1\nmean_code = 21.25\n", "mean_code"), 21.25)

    def test_missing_or_repeated_figure_fails(self):
        with self.assertRaises(SystemExit):
            model_dc.figure("mean_code_x = 1\n", "mean_code")
        with self.assertRaises(SystemExit):
            model_dc.figure("mean_code = 1\nmean_code = 2\n", "mean_code")


class ModelDc(unittest.TestCase):
    """With design values and no noise, the mean code of a DC input is 14 + 28 dc_fs. Over 1024
    codes the integrators' states can move the mean by about 0.015 codes."""

    def mean_code(self, dc_fs):
        status, codes = run(NOMINAL, clocks=1100, dc_fs=dc_fs, x1_init=1.5 * dc_fs, x2_init=0.382 * dc_fs,
                            jitter_rms=0, noise_on=0)
        self.assertEqual(status, 0)
        return codes[18:1042].mean()

    def test_positive_and_negative_inputs(self):
        self.assertAlmostEqual(self.mean_code(0.25), 21.0, delta=0.03)
        self.assertAlmostEqual(self.mean_code(-0.25), 7.0, delta=0.03)
        self.assertAlmostEqual(self.mean_code(0.1), 16.8, delta=0.03)

    def test_unknown_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            params = Path(folder) / "params.txt"
            params.write_text(NOMINAL.read_text() + "ota3_gbw 1e6\n")
            self.assertNotEqual(run(params, clocks=10)[0], 0)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            params = Path(folder) / "params.txt"
            params.write_text(NOMINAL.read_text() + "rin fifty\n")
            self.assertNotEqual(run(params, clocks=10)[0], 0)

    def test_missing_file_fails(self):
        self.assertNotEqual(run(ROOT / "tests" / "cases" / "no_such_params.txt", clocks=10)[0], 0)


if __name__ == "__main__":
    unittest.main()
