#!/usr/bin/env python3
"""Post script of the logic_current bench: the routed netlist's codes and unit selections,
sampled before each falling edge, against the model's codes and the selection they imply."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "tests" / "cases" / "logic_levels.txt"
PERIOD = 390.625e-9
FIRST_CODE_EDGE = 3
UNITS = 28
RESET_POINTER = 14


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    outputs = run / "outputs.txt"
    if not outputs.is_file():
        sys.exit(f"logic_current_check: no {outputs}")
    dvdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # wrdata writes a time column before every vector: code4..code0, main_sel27..main_sel0
    data = np.loadtxt(outputs)
    time = data[:, 0]
    bits = data[:, 1::2] > dvdd / 2
    codes_seen = bits[:, :5] @ (1 << np.arange(4, -1, -1))
    selection_seen = bits[:, 5:][:, ::-1]

    expected = [int(line.split()[1]) for line in LEVELS.read_text().splitlines() if line.strip() and not line.startswith("#")]

    # The code of edge n is read 2 ns before edge n + 1.
    edges = round(time[-1] / PERIOD) - FIRST_CODE_EDGE
    if edges < 1:
        sys.exit("logic_current_check: the run ended before the first new code")
    pointer = RESET_POINTER
    code_errors = selection_errors = 0
    for index in range(edges):
        sample = np.searchsorted(time, (FIRST_CODE_EDGE + index + 1) * PERIOD, side="right") - 1
        code = expected[index]
        selected = [(unit - pointer) % UNITS < code for unit in range(UNITS)]
        code_errors += int(codes_seen[sample] != code)
        selection_errors += int(list(selection_seen[sample]) != selected)
        pointer = (pointer + code) % UNITS

    print(f"checked_clocks = {edges}")
    print(f"code_errors = {code_errors}")
    print(f"selection_errors = {selection_errors}")
    if code_errors or selection_errors:
        sys.exit("logic_current_check: the routed netlist's outputs differ from the model's codes and unit selections")


if __name__ == "__main__":
    main()
