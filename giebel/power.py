"""Power bench: conversions at 200 kS/s with the logic on kit cells, and again in d_cosim.

Each run converts two codes after the release and is measured over its second
frame. Two runs side by side give the frames 722 to 137 and 137 to 886 in
half the time of one run of three frames. d_cosim draws no current, so its
runs give the analog part alone. The bench prints how many of the kit cells'
codes differ from d_cosim's, and how far VDDL falls below VDD in the kit-cell
runs, as figures of their own.
"""

import os
import sys

from giebel import measure
from giebel.cases import ROOT, run_cases

PERIOD = 1 / 2.8e6
FRAMES = 1  # measured, after the first frame
TEMPLATE = ROOT / "benches" / "power.sp"
RUNS = {"a": (722, 137), "b": (137, 886)}
VIEWS = ("gates", "cosim")


def parameters(codes):
    return {f"vd{index}": f"{{({code}-511.5)*lsb}}" for index, code in enumerate(codes)}


def cases():
    """Both kit-cell runs first, so that they start together and the short d_cosim runs follow."""
    return {f"{view}_{run}": parameters(codes) for view in VIEWS for run, codes in RUNS.items()}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    try:
        tables = run_cases(TEMPLATE, cases(), workers=3, views={f"cosim_{run}": "cosim" for run in RUNS})
        runs = {name: measure.power_case(table, vdd, vref, PERIOD, FRAMES) for name, table in tables.items()}
        views = {view: measure.joined([runs[f"{view}_{run}"] for run in RUNS]) for view in VIEWS}
        lines = measure.power_figures(views["gates"], views["cosim"], vdd)
    except measure.MeasurementError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
