"""Power bench: three conversions at 200 kS/s with the logic on kit cells, and again in d_cosim.

d_cosim draws no current, so its run gives the analog part alone. The bench
prints how many of the kit cells' codes differ from d_cosim's, and how far
VDDL falls below VDD in the kit-cell run, as figures of their own.
"""

import os
import sys

from giebel import measure
from giebel.cases import ROOT, run_cases

PERIOD = 1 / 2.8e6
FRAMES = 2  # measured, after the first frame
TEMPLATE = ROOT / "benches" / "power.sp"


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    try:
        tables = run_cases(TEMPLATE, {"gates": {}, "cosim": {}}, views={"cosim": "cosim"})
        runs = {name: measure.power_case(table, vdd, vref, PERIOD, FRAMES) for name, table in tables.items()}
        lines = measure.power_figures(runs["gates"], runs["cosim"], vdd)
    except measure.MeasurementError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
