#!/usr/bin/env python3
"""Mean of a modulator_dc run's 128-code window against the mean of the codes after it."""
import re
import sys
from pathlib import Path

WINDOW = 128


def means(log):
    """(window mean, settled mean, settled codes) from the run's codes line and first averaged edge."""
    lines = re.findall(r"^codes:((?: \d+)+)\s*$", log, re.MULTILINE)
    edges = re.findall(r"^first_code_edge = (\d+)\s*$", log, re.MULTILINE)
    if len(lines) != 1 or len(edges) != 1:
        raise ValueError("the log needs one codes line and one first_code_edge")
    codes = [int(code) for code in lines[0].split()]

    # code k of the line was registered at falling edge 3 + k
    settle = int(edges[0]) - 3
    window = codes[settle:settle + WINDOW]
    settled = codes[settle + WINDOW:]
    if len(window) != WINDOW or len(settled) < WINDOW:
        raise ValueError(f"{len(codes)} codes: a window of {WINDOW} after {settle} and at least {WINDOW} "
                         "more are needed")
    return sum(window) / WINDOW, sum(settled) / len(settled), len(settled)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: settled_mean.py RUN_LOG")
    try:
        window, settled, count = means(Path(sys.argv[1]).read_text())
    except ValueError as problem:
        sys.exit(f"settled_mean: {problem}")
    print(f"window_mean_code = {window:.4f}")
    print(f"settled_mean_code = {settled:.4f}")
    print(f"settled_codes = {count}")
    print(f"window_error_pct = {100 * abs(window - settled) / 28:.4f}")


if __name__ == "__main__":
    main()
