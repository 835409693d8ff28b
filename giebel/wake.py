"""Wake bench: power-down, then release at two phases for codes 8 and 1015.

The row case releases PD so that the first track comes exactly 1.00 us
later. The early case releases 0.15 us before the edge that clocks the
synchroniser first, as early as the reset release delay allows.
"""

import os
import sys

from giebel import measure
from giebel.cases import ROOT, run_cases

PERIOD = 1 / 2.8e6
ROW_RELEASE = "{8.5*period-1.00u}"
EARLY_RELEASE = "{6.5*period-0.15u}"
CASES = {
    "row_8": {"wake_release": ROW_RELEASE, "wake_code": 8},
    "row_1015": {"wake_release": ROW_RELEASE, "wake_code": 1015},
    "early_8": {"wake_release": EARLY_RELEASE, "wake_code": 8},
    "early_1015": {"wake_release": EARLY_RELEASE, "wake_code": 1015},
}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        tables = run_cases(ROOT / "benches" / "wake.sp", CASES)
        results = {name: measure.wake_case(table, vdd, PERIOD) for name, table in tables.items()}
    except measure.MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    faults = 0
    for name, (delay, first, settled, violations) in results.items():
        print(f"{name}_delay_us = {delay * 1e6:.4f}")
        print(f"{name}_first = {first}")
        print(f"{name}_settled = {settled}")
        for violation in violations:
            print(f"wake: {name}: {violation} during power-down", file=sys.stderr)
        faults += len(violations)

    def cases(prefix):
        return [result for name, result in results.items() if name.startswith(prefix)]

    print(f"error_lsb = {max(abs(first - settled) for _, first, settled, _ in cases('row'))}")
    print(f"early_error_lsb = {max(abs(first - settled) for _, first, settled, _ in cases('early'))}")
    print(f"delay_us = {max(delay for delay, *_ in cases('row')) * 1e6:.4f}")
    print(f"early_delay_us = {min(delay for delay, *_ in cases('early')) * 1e6:.4f}")
    print(f"reset_faults = {faults}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
