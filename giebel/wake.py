"""Wake bench: power-down, then release at the earliest and the latest phase for codes 8 and 1015.

The logic's first track comes on the second rising clock edge after its
reset comes free, so the release-to-track delay runs from T + D to 2T + D,
D being the reset delay. A probe run releases PD once and measures D and
the logic clock's edges. The cases then release PD so that the reset comes
free just before one of those edges (earliest phase: that edge starts the
synchroniser) and just after it (latest phase: the next edge does). Each
case checks from its own waveforms that its reset came free on the side
of the edge it was set for.

Every run starts from the operating point with PD high, so the plates and
VCM start where the power-down leaves them, and each case prints their
levels at the release.
"""

import os
import sys

from giebel import measure
from giebel.cases import ROOT, run_cases

PERIOD = 1 / 2.8e6
CODES = (8, 1015)
TEMPLATE = ROOT / "benches" / "wake.sp"

PROBE_RELEASE = 0.4e-6
PROBE_STOP = 2.0e-6
# the cases release PD about 1 us after the start, so that the power-down check has a long window
TARGET_AFTER = 1.2e-6
# the reset comes free this long before or after the target edge; the rst and clock edges take under 1 ns
MARGIN = 3e-9
# a case whose reset comes free more than this from its target edge did not reach its phase
PHASE_TOLERANCE = 2 * MARGIN
EDGE_TOLERANCE = 1e-9


def probe():
    table = run_cases(TEMPLATE, {"probe": {"wake_release": f"{PROBE_RELEASE:.6e}",
                                           "wake_stop": f"{PROBE_STOP:.6e}"}})["probe"]
    return measure.wake_release(table, float(os.environ["SIGNOFF_VDD"]))


def releases(found):
    """PD release of each phase, from the probe's reset delay and its first clock edge after TARGET_AFTER."""
    targets = [moment for moment in found.edges if moment >= TARGET_AFTER]
    if not targets:
        raise measure.MeasurementError(f"the probe shows no clock edge after {TARGET_AFTER:.3g} s")
    edge = targets[0]
    return edge, {"early": edge - found.reset_delay - MARGIN, "late": edge - found.reset_delay + MARGIN}


def phase_error(phase, wake, edge):
    """Why the case's reset did not come free on its side of the target edge, or None."""
    release = wake.release
    if phase == "early":
        if abs(release.edge_after - edge) > EDGE_TOLERANCE or release.lead() > PHASE_TOLERANCE:
            return f"reset free {release.lead() * 1e9:.2f} ns before the edge at {release.edge_after:.6e} s"
        return None
    lag = release.lag()
    if lag is None or abs(release.edge_before - edge) > EDGE_TOLERANCE or lag > PHASE_TOLERANCE:
        return f"reset free {'no' if lag is None else f'{lag * 1e9:.2f} ns'} after the edge before it"
    return None


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        found = probe()
        edge, moments = releases(found)
        cases = {f"{phase}_{code}": {"wake_release": f"{moment:.6e}", "wake_code": code}
                 for phase, moment in moments.items() for code in CODES}
        # each input sits at the middle of its code, so that code is the ideal one
        ideal = {name: parameters["wake_code"] for name, parameters in cases.items()}
        tables = run_cases(TEMPLATE, cases)
        wakes = {name: measure.wake_case(table, vdd, PERIOD) for name, table in tables.items()}
    except measure.MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    print(f"probe_reset_delay_ns = {found.reset_delay * 1e9:.1f}")
    print(f"target_edge_us = {edge * 1e6:.4f}")
    faults = 0
    phases_missed = 0
    for name, wake in wakes.items():
        phase = name.split("_")[0]
        release = wake.release
        print(f"{name}_delay_us = {wake.delay * 1e6:.4f}")
        print(f"{name}_reset_delay_ns = {wake.reset_delay * 1e9:.1f}")
        if phase == "early":
            print(f"{name}_reset_lead_ns = {release.lead() * 1e9:.2f}")
        else:
            print(f"{name}_reset_lag_ns = {release.lag() * 1e9:.2f}" if release.lag() is not None
                  else f"{name}_reset_lag_ns = none")
        print(f"{name}_track_edge = {wake.track_edge}")
        print(f"{name}_first = {wake.first}")
        print(f"{name}_settled = {wake.settled}")
        for plate, level in wake.plates.items():
            print(f"{name}_{plate}_at_release_v = {level:.4f}")
        if problem := phase_error(phase, wake, edge):
            print(f"wake: {name}: {problem}, not the {phase} phase", file=sys.stderr)
            phases_missed += 1
        for violation in wake.violations:
            print(f"wake: {name}: {violation} during power-down", file=sys.stderr)
        faults += len(wake.violations)

    early = [wake for name, wake in wakes.items() if name.startswith("early")]
    late = [wake for name, wake in wakes.items() if name.startswith("late")]
    print(f"error_lsb = {max(abs(wake.first - wake.settled) for wake in wakes.values())}")
    print(f"code_error_lsb = {max(abs(code - ideal[name]) for name, wake in wakes.items() for code in wake.codes)}")
    print(f"early_error_lsb = {max(abs(wake.first - wake.settled) for wake in early)}")
    print(f"late_error_lsb = {max(abs(wake.first - wake.settled) for wake in late)}")
    print(f"plates_at_release_v = {max(level for wake in wakes.values() for level in wake.plates.values()):.4f}")
    print(f"delay_us = {max(wake.delay for wake in late) * 1e6:.4f}")
    print(f"early_delay_us = {min(wake.delay for wake in early) * 1e6:.4f}")
    print(f"reset_faults = {faults}")
    print(f"phases_missed = {phases_missed}")
    return 1 if faults or phases_missed else 0


if __name__ == "__main__":
    sys.exit(main())
