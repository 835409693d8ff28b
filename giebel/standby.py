"""Standby bench: power-down current with each input at either end of its range, logic on kit cells."""

import sys

from giebel import measure
from giebel.cases import ROOT, run_cases

WINDOW = (2e-6, 6e-6)
CASES = {
    "inp_low": {"standby_inp": 0, "standby_inn": 0.9},
    "inp_high": {"standby_inp": 0.9, "standby_inn": 0},
}


def main():
    try:
        tables = run_cases(ROOT / "benches" / "standby.sp", CASES)
        print("\n".join(measure.standby_figures(tables, *WINDOW)))
    except measure.MeasurementError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
