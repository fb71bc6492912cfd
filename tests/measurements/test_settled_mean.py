"""The settled-mean script against code lines of known means."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import settled_mean  # noqa: E402


def log(codes, first_edge):
    return f"codes: {' '.join(str(code) for code in codes)}\nfirst_code_edge = {first_edge}\n"


class SettledMean(unittest.TestCase):

    def test_known_means(self):
        # 24 codes of start-up, a window of 21s and 22s in turn, then all 20s and 22s in turn
        codes = [0] * 24 + [21, 22] * 64 + [20, 22] * 128
        window, settled, count = settled_mean.means(log(codes, 27))
        self.assertAlmostEqual(window, 21.5)
        self.assertAlmostEqual(settled, 21.0)
        self.assertEqual(count, 256)

    def test_start_up_left_out(self):
        # a window one code early would take in a 0 and read 21.33
        codes = [0] * 24 + [21, 22] * 64 + [21, 22] * 64
        window, _, _ = settled_mean.means(log(codes, 27))
        self.assertAlmostEqual(window, 21.5)

    def test_settled_above_window(self):
        codes = [0] * 24 + [20] * 128 + [22] * 128
        window, settled, _ = settled_mean.means(log(codes, 27))
        self.assertAlmostEqual(window, 20.0)
        self.assertAlmostEqual(settled, 22.0)

    def test_too_few_settled_codes(self):
        with self.assertRaisesRegex(ValueError, "at least 128 more"):
            settled_mean.means(log([0] * 24 + [21] * 200, 27))

    def test_missing_edge(self):
        with self.assertRaisesRegex(ValueError, "first_code_edge"):
            settled_mean.means("codes: 1 2 3\n")

    def test_garbled_codes(self):
        with self.assertRaisesRegex(ValueError, "one codes line"):
            settled_mean.means("codes: 1 2 x 3\nfirst_code_edge = 27\n")


if __name__ == "__main__":
    unittest.main()
