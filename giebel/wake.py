"""Wake bench: power-down, then release at two phases for codes 8 and 1015.

The row cases release PD so that the first track comes exactly 1.00 us
later. The early cases then release PD so that the logic's reset comes
free 20 ns before the clock edge that starts the synchroniser, by the
reset delay the row cases measured, which gives the shortest wake the
design allows.
"""

import os
import sys

from giebel import measure
from giebel.cases import ROOT, run_cases

PERIOD = 1 / 2.8e6
CODES = (8, 1015)
FIRST_TRACK_EDGE = 5.5 * PERIOD
SYNCHRONISER_EDGE = 3.5 * PERIOD
EARLY_MARGIN = 20e-9
TEMPLATE = ROOT / "benches" / "wake.sp"


def simulate(prefix, releases, vdd):
    cases = {f"{prefix}_{code}": {"wake_release": releases[code], "wake_code": code} for code in CODES}
    tables = run_cases(TEMPLATE, cases)
    return {name: measure.wake_case(table, vdd, PERIOD) for name, table in tables.items()}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        rows = simulate("row", {code: f"{FIRST_TRACK_EDGE - 1.00e-6:.6e}" for code in CODES}, vdd)
        releases = {code: SYNCHRONISER_EDGE - rows[f"row_{code}"].reset_delay - EARLY_MARGIN for code in CODES}
        early = simulate("early", {code: f"{moment:.6e}" for code, moment in releases.items()}, vdd)
    except measure.MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    faults = 0
    for name, wake in {**rows, **early}.items():
        print(f"{name}_delay_us = {wake.delay * 1e6:.4f}")
        print(f"{name}_reset_delay_ns = {wake.reset_delay * 1e9:.1f}")
        print(f"{name}_first = {wake.first}")
        print(f"{name}_settled = {wake.settled}")
        for violation in wake.violations:
            print(f"wake: {name}: {violation} during power-down", file=sys.stderr)
        faults += len(wake.violations)

    print(f"error_lsb = {max(abs(wake.first - wake.settled) for wake in rows.values())}")
    print(f"early_error_lsb = {max(abs(wake.first - wake.settled) for wake in early.values())}")
    print(f"delay_us = {max(wake.delay for wake in rows.values()) * 1e6:.4f}")
    print(f"early_delay_us = {min(wake.delay for wake in early.values()) * 1e6:.4f}")
    print(f"reset_faults = {faults}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
