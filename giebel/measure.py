"""Figures of the transistor benches, read from ngspice wrdata tables."""

import argparse
import math
import os
import sys
from pathlib import Path

BITS = 10
FULL_SCALE = 2 ** BITS


class MeasurementError(Exception):
    pass


def lsb(vref):
    return 2.0 * vref / FULL_SCALE


def ideal_code(vdiff, vref):
    code = math.floor(vdiff / lsb(vref)) + FULL_SCALE // 2
    return min(max(code, 0), FULL_SCALE - 1)


def read_table(path, names):
    """Columns of a wrdata file, by the names the deck wrote them in.

    wrdata writes a time column before each vector; every time column must
    agree, and every row must hold exactly one pair a vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    columns = {name: [] for name in ["time", *names]}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: expected {2 * len(names)} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        times = values[0::2]
        if max(times) - min(times) > 1e-15:
            raise MeasurementError(f"{path}:{number}: time columns disagree")
        columns["time"].append(times[0])
        for name, value in zip(names, values[1::2]):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasurementError(f"{path}: table holds no waveform")
    return columns


def crossings(time, values, level, rising):
    """Times at which a waveform crosses level, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"no sample at {moment:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def conversions(table, vdd, period):
    """(sampling time, code) for every VALID pulse.

    The code is read half a period after VALID rises. The sampling time is
    the last fall of the top-plate switch control before that pulse.
    """
    time = table["time"]
    half = vdd / 2
    samples = crossings(time, table["tps"], half, rising=False)
    results = []
    for rise in crossings(time, table["valid"], half, rising=True):
        earlier = [moment for moment in samples if moment < rise]
        if not earlier:
            raise MeasurementError(f"VALID at {rise:.4g} s has no sampling edge before it")
        moment = rise + period / 2
        code = 0
        for bit in range(BITS):
            level = value_at(time, table[f"dout{bit}"], moment)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasurementError(f"DOUT{bit} at {level:.3f} V when read at {moment:.4g} s")
            code |= (level > half) << bit
        results.append((earlier[-1], code))
    return results


def code_errors(results, table, vref):
    """(ideal, code) for each conversion, ideal from the input at sampling."""
    pairs = []
    for moment, code in results:
        vdiff = value_at(table["time"], table["vinp"], moment) - value_at(table["time"], table["vinn"], moment)
        pairs.append((ideal_code(vdiff, vref), code))
    return pairs


def worst_error(pairs):
    if not pairs:
        raise MeasurementError("no conversion to judge")
    return max(abs(code - ideal) for ideal, code in pairs)


CODES_COLUMNS = ["valid", "tps", "vinp", "vinn", *[f"dout{bit}" for bit in range(BITS)]]
# conversion order of benches/codes.sp: each input follows a step of 375 LSB or more
FIXED_CODES = (8, 1015, 511, 886, 301, 722, 137, 512)


def codes_figures(path, vdd, vref, period, expected=FIXED_CODES):
    table = read_table(path, CODES_COLUMNS)
    pairs = code_errors(conversions(table, vdd, period), table, vref)
    judged = pairs[-len(expected):]
    if tuple(ideal for ideal, _ in judged) != tuple(expected):
        found = ", ".join(str(ideal) for ideal, _ in pairs)
        raise MeasurementError(f"inputs at sampling give codes {found}, not the fixed {list(expected)}")
    lines = [f"code_{ideal} = {code}" for ideal, code in judged]
    lines.append(f"error_lsb = {worst_error(judged)}")
    return lines


def average(time, values, start, stop):
    """Time average of a waveform over [start, stop], by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


SUPPLY_COLUMNS = ["ivdd", "ivref", "iibias"]


def standby_figures(tables, start, stop):
    """Power-down current into VDD and VREF, the worst of the input cases.

    ngspice gives a source's current flowing from its positive node through
    the source, so the current drawn from VDD and VREF is the negative of
    their sources' currents. The IBIAS source sits in series with the pin,
    its positive node on the host side, so its current flows into the pin.
    """
    if not tables:
        raise MeasurementError("no standby case to judge")
    lines, supplies, ibiases = [], [], []
    for name, path in tables.items():
        table = read_table(path, SUPPLY_COLUMNS)
        time = table["time"]
        supply = -(average(time, table["ivdd"], start, stop) + average(time, table["ivref"], start, stop))
        ibias = average(time, table["iibias"], start, stop)
        lines.append(f"current_{name}_na = {supply * 1e9:.4g}")
        lines.append(f"ibias_{name}_na = {ibias * 1e9:.4g}")
        supplies.append(supply)
        ibiases.append(ibias)
    lines.append(f"current_na = {max(supplies) * 1e9:.4g}")
    lines.append(f"ibias_na = {max(ibiases) * 1e9:.4g}")
    return lines


POWER_COLUMNS = [*SUPPLY_COLUMNS, "valid", "tps", *[f"dout{bit}" for bit in range(BITS)], "vddl"]
FRAME_CYCLES = 14


class Power:
    """Supply and reference power over whole frames, every code converted, the window's first and last time,
    and VDDL's lowest point from the first frame's start to the end of the run."""

    def __init__(self, supply, reference, codes, window=None, vddl_low=None):
        self.supply = supply
        self.reference = reference
        self.codes = codes
        self.window = window
        self.vddl_low = vddl_low


def power_case(path, vdd, vref, period, frames):
    """Power averaged over frames whole frames after the first, which follows the release.

    A frame starts where the top-plate switch control rises. Every frame in
    the window must last 14 periods to within 1%.
    """
    table = read_table(path, POWER_COLUMNS)
    time = table["time"]
    starts = crossings(time, table["tps"], vdd / 2, rising=True)
    if len(starts) < frames + 2:
        raise MeasurementError(f"{len(starts)} frame starts found, {frames + 2} needed")
    window = starts[1:frames + 2]
    for begin, end in zip(window, window[1:]):
        if abs(end - begin - FRAME_CYCLES * period) > 0.01 * FRAME_CYCLES * period:
            raise MeasurementError(f"frame from {begin:.4g} s lasts {(end - begin) / period:.2f} periods, not {FRAME_CYCLES}")
    supply = -average(time, table["ivdd"], window[0], window[-1]) * vdd
    reference = -average(time, table["ivref"], window[0], window[-1]) * vref
    vddl_low = min(value for moment, value in zip(time, table["vddl"]) if moment >= starts[0])
    return Power(supply, reference, [code for _, code in conversions(table, vdd, period)], (window[0], window[-1]),
                 vddl_low)


def joined(runs):
    """One Power of several runs: their frames' power averaged, every code in order, VDDL's lowest point of all."""
    if not runs:
        raise MeasurementError("no power run to join")
    return Power(sum(run.supply for run in runs) / len(runs), sum(run.reference for run in runs) / len(runs),
                 [code for run in runs for code in run.codes], vddl_low=min(run.vddl_low for run in runs))


def power_figures(gates, cosim, vdd):
    """Figures of the gate view, the codes that differ from the d_cosim view's, and the gate view's VDDL droop.

    A conversion that one view makes and the other does not counts as a mismatch.
    """
    if not gates.codes or not cosim.codes:
        raise MeasurementError(f"no conversion to compare: kit cells {gates.codes}, d_cosim {cosim.codes}")
    mismatches = sum(a != b for a, b in zip(gates.codes, cosim.codes)) + abs(len(gates.codes) - len(cosim.codes))
    lines = [f"code_{number} = {code}" for number, code in enumerate(gates.codes)]
    lines += [f"cosim_code_{number} = {code}" for number, code in enumerate(cosim.codes)]
    lines += [
        f"code_mismatches = {mismatches}",
        f"vddl_low_v = {gates.vddl_low:.4f}",
        f"vddl_droop_pct = {100 * (vdd - gates.vddl_low) / vdd:.2f}",
        f"vdd_uw = {gates.supply * 1e6:.4g}",
        f"vref_uw = {gates.reference * 1e6:.4g}",
        f"total_uw = {(gates.supply + gates.reference) * 1e6:.4g}",
        f"analog_uw = {(cosim.supply + cosim.reference) * 1e6:.4g}",
    ]
    return lines


WAKE_LOW = ["ready", "valid", *[f"dout{bit}" for bit in range(BITS)], "trk", "en", "clkc", "fast", "clkg"]
WAKE_HIGH = ["trkb", "enb", "tps"]
WAKE_COLUMNS = ["pd", "rst", "valid", "ready", "tps", *[f"dout{bit}" for bit in range(BITS)],
                "trk", "trkb", "en", "enb", "clkc", "fast", "clkg", "topp", "topn", "vcm"]


def reset_violations(table, vdd, start, stop):
    """Outputs and switch controls that leave their reset level in [start, stop]."""
    time = table["time"]
    inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if len(inside) < 2:
        raise MeasurementError(f"no samples in power-down window {start:.4g} to {stop:.4g} s")
    found = []
    for name in WAKE_LOW:
        worst = max(table[name][index] for index in inside)
        if worst > 0.1 * vdd:
            found.append(f"{name} reached {worst:.3f} V")
    for name in WAKE_HIGH:
        worst = min(table[name][index] for index in inside)
        if worst < 0.9 * vdd:
            found.append(f"{name} fell to {worst:.3f} V")
    return found


class Release:
    """The power-down release of one wake run: PD's fall, the logic's reset release and the logic clock's edges."""

    def __init__(self, table, vdd):
        time = table["time"]
        releases = crossings(time, table["pd"], vdd / 2, rising=False)
        if len(releases) != 1:
            raise MeasurementError(f"{len(releases)} power-down releases found, one expected")
        self.moment = releases[0]
        resets = [moment for moment in crossings(time, table["rst"], vdd / 2, rising=False) if moment > self.moment]
        if not resets:
            raise MeasurementError("no reset release after power-down release")
        self.reset = resets[0]
        self.reset_delay = self.reset - self.moment
        # rising edges of the logic's clock; the clock is blocked in power-down
        self.edges = [moment for moment in crossings(time, table["clkg"], vdd / 2, rising=True)
                      if moment > self.moment]
        after = [moment for moment in self.edges if moment > self.reset]
        before = [moment for moment in self.edges if moment <= self.reset]
        if not after:
            raise MeasurementError("no logic clock edge after the reset release")
        self.edge_after = after[0]
        self.edge_before = before[-1] if before else None

    def lead(self):
        """Time by which the reset comes free before the next clock edge."""
        return self.edge_after - self.reset

    def lag(self):
        """Time by which the reset comes free after the last clock edge, None if none came before it."""
        return None if self.edge_before is None else self.reset - self.edge_before


def wake_release(path, vdd):
    """The release of a wake run that need not hold a conversion."""
    return Release(read_table(path, WAKE_COLUMNS), vdd)


class Wake:
    """One release from power-down, as measured."""

    def __init__(self, release, delay, track_edge, codes, violations, plates):
        self.release = release            # Release: PD, reset release and clock edges
        self.delay = delay                # release to the first track
        self.reset_delay = release.reset_delay
        self.track_edge = track_edge      # the first track comes on this clock edge after the reset release, from 1
        self.codes = codes                # every conversion after the release, in order
        self.first = codes[0]
        self.settled = codes[-1]
        self.violations = violations
        self.plates = plates              # topp, topn and vcm at the release


def wake_case(path, vdd, period, settle=50e-9):
    """The release of one wake run, its first track, its codes, reset faults and the plates' levels at release."""
    table = read_table(path, WAKE_COLUMNS)
    release = Release(table, vdd)
    time = table["time"]
    tracks = [moment for moment in crossings(time, table["trk"], vdd / 2, rising=True) if moment > release.moment]
    if not tracks:
        raise MeasurementError("no track after power-down release")
    edges = [moment for moment in release.edges if release.reset < moment <= tracks[0]]
    codes = [code for _, code in conversions(table, vdd, period)]
    if len(codes) < 2:
        raise MeasurementError(f"{len(codes)} conversions after release, at least two expected")
    violations = reset_violations(table, vdd, settle, release.moment)
    plates = {name: value_at(time, table[name], release.moment) for name in ("topp", "topn", "vcm")}
    return Wake(release, tracks[0] - release.moment, len(edges), codes, violations, plates)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="giebel.measure")
    parser.add_argument("bench", choices=["codes"])
    parser.add_argument("--table", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vref", type=float, default=None)
    parser.add_argument("--period", type=float, default=1 / 2.8e6)
    args = parser.parse_args(argv)

    directory = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    vref = args.vref if args.vref is not None else float(os.environ.get("SIGNOFF_VREF", "0.9"))
    table = Path(args.table) if args.table else directory / f"{args.bench}.txt"
    try:
        lines = codes_figures(table, vdd, vref, args.period)
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
