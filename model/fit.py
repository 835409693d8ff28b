"""Model parameters from the block benches at one corner."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from giebel.cases import ROOT, expand_text, run_ngspice
from giebel.measure import MeasurementError
from giebel.write_cdac import ports as array_ports
from model.converter import LINE_UNITS, LINES, NETS, PERIOD, SIDES, Converter, Parameters

DECKS = {
    "unit_cap": ROOT / "benches" / "unit_cap.sp",
    "sample_ron": ROOT / "benches" / "sample_ron.sp",
    "step": ROOT / "benches" / "step.sp",
    "comparator": ROOT / "benches" / "comparator.sp",
    "noise": ROOT / "benches" / "noise.sp",
}

# the step bench converts code 1015, then 8, then tracks 1015 again
STEP_FROM, STEP_TO = 1015, 8
UNIT_UM = 1.8
KIT_MISMATCH_FILE = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_FAILED = re.compile(r"(?im)^.*\bfailed!|^\s*error: measure")
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", re.M)


class FitError(RuntimeError):
    pass


# BENCH OUTPUT
def read_figures(text):
    """'name = number' lines of an ngspice log (echo and .meas alike); the last of a name counts."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def need(figures, deck, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"{deck}: no {', '.join(missing)} in its log")
    values = [figures[name] for name in names]
    if not all(np.isfinite(values)):
        raise FitError(f"{deck}: {names} read {values}")
    return values


def read_columns(path, names):
    """Columns of a wrdata table with vector names, the scale first."""
    if not path.is_file():
        raise FitError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != list(names):
        raise FitError(f"{path}: columns {header}, expected the scale and {list(names)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise FitError(f"{path}: a table of {len(header)} columns and two or more rows expected")
    return data.T


# SIMULATIONS
def run_deck(name, directory, header, netlist):
    """Run one block deck at the corner in its own folder; its log's figures and the folder."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    template = DECKS[name]
    if not template.is_file():
        raise FitError(f"{template}: no such deck")
    title, body = expand_text(template.read_text()).split("\n", 1)
    try:
        text = run_ngspice(folder, "run", f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    except MeasurementError as error:
        raise FitError(f"{name}: {error}") from None
    # a failed measure keeps an old value, which later lines would print as new
    if MEASURE_FAILED.search(text):
        raise FitError(f"a measure failed in {name}; see {folder / 'run.log'}")
    return read_figures(text), folder


def simulate_blocks(directory, header, netlist, workers=2, names=None):
    names = list(names or DECKS)
    # longest first, so two workers finish together
    order = sorted(names, key=lambda name: ["comparator", "step", "noise", "sample_ron", "unit_cap"].index(name))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(order, pool.map(lambda name: run_deck(name, directory, header, netlist), order)))
    return results


# EXTRACTED ARRAY
def subcircuit(text, name):
    """(ports, element lines) of one subcircuit, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise FitError(f"{len(starts)} subcircuits {name} in the netlist, one expected")
    ports = lines[starts[0]].split()[2:]
    body = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return ports, body
        if words and not words[0].startswith("*"):
            body.append(words)
    raise FitError(f"subcircuit {name} has no .ends")


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise FitError(f"{word}: not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


@dataclass
class Array:
    units: dict         # (top, net) -> unit count
    wiring: dict        # (net, net) -> farad, every extracted capacitance between two ports


def read_array(text, name="sar_cdac"):
    """Unit capacitors and extracted wiring capacitance of the DAC array, by port."""
    ports, lines = subcircuit(text, name)
    expected = array_ports()
    if sorted(ports) != sorted(expected):
        raise FitError(f"{name} has ports {' '.join(ports[:30])}, expected {' '.join(expected)}")
    units, wiring = {}, {}
    for words in lines:
        kind = words[0][0].lower()
        if kind == "x":
            if len(words) < 4 or words[3].lower() != "cap_cmim":
                raise FitError(f"{name}: unexpected instance {' '.join(words)}")
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if abs(spice_number(sizes.get("w", "0")) - UNIT_UM * 1e-6) > 1e-9 or \
                    abs(spice_number(sizes.get("l", "0")) - UNIT_UM * 1e-6) > 1e-9:
                raise FitError(f"{name}: a capacitor that is not a {UNIT_UM} um unit: {' '.join(words)}")
            plus, minus = words[1], words[2]
            for node in (plus, minus):
                if node not in ports:
                    raise FitError(f"{name}: unit on inner node {node}")
            if plus == minus:
                continue
            units[(plus, minus)] = units.get((plus, minus), 0) + 1
        elif kind == "c":
            first, second, value = words[1], words[2], spice_number(words[3])
            for node in (first, second):
                if node not in ports:
                    raise FitError(f"{name}: wiring capacitance on inner node {node}")
            key = tuple(sorted((first, second)))
            wiring[key] = wiring.get(key, 0.0) + value
        else:
            raise FitError(f"{name}: unexpected element {' '.join(words)}")
    return Array(units, wiring)


def unit_counts(array):
    """Units by side and line, each unit's top plate on its own side's top."""
    counts = {}
    for (top, net), count in array.units.items():
        side = top[-1]
        if top != f"top{side}" or side not in SIDES or not net.startswith(f"b{side}") or net[2:] not in LINES:
            raise FitError(f"unit from {top} to {net} is not on a bit line of its side")
        counts[(side, net[2:])] = count
    return counts


def coupling(array, unit, draws=None):
    """B and the plates' mutual capacitance, with one relative draw a unit where given.

    draws maps (side, line) to an array of per-unit relative deviations.
    """
    matrix = np.zeros((2, len(NETS)))
    for (side, line), count in unit_counts(array).items():
        deviation = 0.0 if draws is None else float(np.sum(draws[(side, line)]))
        matrix[SIDES.index(side), NETS.index(f"b{side}{line}")] += unit * (count + deviation)
    mutual = 0.0
    for (first, second), value in array.wiring.items():
        tops = [node for node in (first, second) if node in ("topp", "topn")]
        if len(tops) == 2:
            mutual += value
        elif len(tops) == 1:
            other = second if tops[0] == first else first
            net = other if other in NETS else None
            if net is None:
                raise FitError(f"wiring from {tops[0]} to {other}, which the model does not know")
            matrix[SIDES.index(tops[0][-1]), NETS.index(net)] += value
    return matrix, mutual


def kit_mismatch(root=None):
    """Relative sigma of a 1 um2 cap_cmim, and where the kit states it."""
    root = Path(root or os.environ.get("PDK_ROOT", ""))
    path = root / KIT_MISMATCH_FILE
    if not path.is_file():
        raise FitError(f"{path}: no such file, so the kit's capacitor mismatch is unknown")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.search(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*({NUMBER})\s*,", line)
        if match:
            return float(match.group(1)), f"{KIT_MISMATCH_FILE}, line {number}"
    raise FitError(f"{path}: no agauss draw of cap_carea_mm")


def mismatch_draws(array, sigma_um, count, seed):
    """count draws of every unit's relative deviation, as the kit scales them: sigma / sqrt(area in um2)."""
    sigma = sigma_um / UNIT_UM
    rng = np.random.default_rng(seed)
    counts = unit_counts(array)
    keys = sorted(counts)
    return [{key: rng.standard_normal(counts[key]) * sigma for key in keys} for _ in range(count)]


# HOLD
HOLD_NETS = ["topp", "topn", *[f"b{side}{line}" for side in SIDES for line in LINES]]
LAST_TRIALS = (13.5, 27.5)  # clock periods, where the step bench reads its drifts


def line_swing(table, vcm, period):
    """The drivers' high level less their low level at the last trial of both frames of the step bench.

    The reference's source resistance and the lines' own leakage set both levels, so the DAC's
    steps are this swing and not VREF.
    """
    time, columns = table[0], dict(zip(HOLD_NETS, table[1:]))
    weights = np.array([LINE_UNITS[line] for side in SIDES for line in LINES], float)
    swings = []
    for moment in LAST_TRIALS:
        levels = np.array([np.interp(moment * period - 5e-9, time, columns[net]) for net in HOLD_NETS[2:]])
        high, low = levels > vcm, levels < vcm
        if not high.any() or not low.any():
            raise FitError(f"step: at {moment} periods the bit lines are not split about VCM: {levels}")
        swings.append(np.average(levels[high], weights=weights[high]) - np.average(levels[low], weights=weights[low]))
    return float(np.mean(swings))


def hold_conductance(parameters, attenuation, drifts_lsb, lsb):
    """Plate leakage towards VCM that gives the step bench's hold drifts, least squares over its two codes.

    The bench drives the trials of each code itself, with the latch parked, and reads topp - topn at
    the end of the last trial against the value sampled, less what the DAC moved.
    """
    unit_leak = Converter(replace(parameters, leak_conductance=1.0))
    unit = attenuation * lsb
    modelled, measured = [], []
    for code, drift in zip((STEP_FROM, STEP_TO), drifts_lsb):
        half = (code - 511.5) * lsb / 2
        modelled.append(float(unit_leak.hold_drift(parameters.input_cm + half, parameters.input_cm - half, code)))
        measured.append(drift * unit)
    modelled, measured = np.array(modelled), np.array(measured)
    return float(modelled @ measured / (modelled @ modelled))


# FIT
@dataclass
class Fit:
    parameters: Parameters
    array: Array
    unit: float
    figures: dict       # fitted values, for printing


def fit(directory, header, netlist, corner_temperature, vref, workers=2):
    """Parameters of the model at the corner of header, from the block benches and the extracted array."""
    directory = Path(directory)
    results = simulate_blocks(directory, header, netlist, workers)
    array = read_array(Path(netlist).read_text())

    unit = need(results["unit_cap"][0], "unit_cap", "unit_ff")[0] * 1e-15
    matrix, mutual = coupling(array, unit)

    # external top-plate load from the step bench's attenuation
    attenuation, residue_down, residue_up, drift_first, drift_second = need(
        results["step"][0], "step", "attenuation", "residue_down_lsb", "residue_up_lsb",
        "drift_first_lsb", "drift_second_lsb")
    array_side = np.mean([sum(matrix[row, NETS.index(f"b{side}{line}")] for line in LINES)
                          for row, side in enumerate(SIDES)])
    drawn_total = np.mean(matrix.sum(axis=1)) + mutual
    external = array_side / attenuation - drawn_total
    if not 0 <= external < array_side:
        raise FitError(f"step attenuation {attenuation} gives {external * 1e15:.1f} fF outside the array")
    matrix[:, NETS.index("external")] = external

    step = STEP_TO - STEP_FROM
    memory = (residue_down / step + residue_up / -step) / 2

    ron_figures, ron_folder = results["sample_ron"]
    levels, ron_p, ron_n = read_columns(ron_folder / "ron.txt", ["ronp", "ronn"])
    ron_side = 1e3 * np.maximum(ron_p, ron_n)
    ron_top = 1e3 * need(ron_figures, "sample_ron", "tps_ron_kohm")[0]

    offset_mv = need(results["comparator"][0], "comparator", "offset_mv")[0]
    noise_uv = need(results["noise"][0], "noise", "noise_uv")[0]
    if not noise_uv > 0:
        raise FitError(f"noise: {noise_uv} uV is no noise figure")

    swing = line_swing(read_columns(results["step"][1] / "hold.txt", HOLD_NETS), vref / 2, PERIOD)
    parameters = Parameters(
        coupling=matrix, mutual=mutual, vref=swing, vcm=vref / 2, input_cm=vref / 2, offset=offset_mv * 1e-3,
        noise=noise_uv * 1e-6, temperature=corner_temperature, ron_levels=levels, ron_side=ron_side,
        ron_top=ron_top, memory=memory)
    conductance = hold_conductance(parameters, attenuation, (drift_first, drift_second), 2 * vref / 1024)
    parameters = replace(parameters, leak_conductance=conductance)

    figures = {
        "unit_ff": unit * 1e15,
        "array_side_pf": array_side * 1e12,
        "plate_wiring_ff": (drawn_total - array_side) * 1e15,
        "external_ff": external * 1e15,
        "attenuation": attenuation,
        "offset_mv": offset_mv,
        "noise_uv": noise_uv,
        "ron_min_kohm": ron_side.min() / 1e3,
        "ron_max_kohm": ron_side.max() / 1e3,
        "memory_ppm": memory * 1e6,
        "line_swing_mv": swing * 1e3,
        "ron_top_kohm": ron_top / 1e3,
        "track_delay_ns": Converter(parameters).track_delay(vref / 2) * 1e9,
        "leak_ns": conductance * 1e9,
        "step_drift_lsb": max(abs(drift_first), abs(drift_second)),
    }
    return Fit(parameters, array, unit, figures)
