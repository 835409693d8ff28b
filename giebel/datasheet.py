import argparse
import csv
import hashlib
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from giebel import ammeter, offset, plots
from giebel.power import RUNS as POWER_RUNS
from giebel.cases import ROOT
from giebel.measure import MeasurementError
from model import evaluate, measures
from model.converter import Converter
from model.fit import read_figures

SIGNOFF = ROOT / "build" / "signoff" / "giebel_sar"
ARRAY = ROOT / "build" / "signoff" / "sar_cdac"
PREAMP = ROOT / "build" / "signoff" / "sar_preamp"
LATCH = ROOT / "build" / "signoff" / "sar_latch"
MODEL = ROOT / "build" / "model"
BLOCKS = ROOT / "build" / "datasheet"
LIMITS = ROOT / "signoff" / "giebel_sar.limits.toml"
PROJECT = ROOT / "signoff" / "giebel_sar.toml"
ARRAY_LIMITS = ROOT / "signoff" / "sar_cdac.limits.toml"
BLOCK_CONFIGS = (ROOT / "signoff" / "sar_preamp.toml", ROOT / "signoff" / "sar_latch.toml")
LINEARITY = ROOT / "doc" / "linearity.csv"
OFFSET_TABLE = offset.TABLE
SHEET = ROOT / "doc" / "datasheet.md"
LINEARITY_PLOT = "datasheet_linearity.png"
SPECTRUM_PLOT = "datasheet_spectrum.png"

TYPICAL = "typ"
BLOCK_RUNS = {"standby": ("blocks_standby", "fast"), "power": ("blocks_power", "typ")}
MISMATCH_SAMPLES = 8

# AREA ESTIMATE
# Devices are taken to fill a quarter of an analog block, and the logic's cells half of its core.
ANALOG_FILL = 0.25
LOGIC_FILL = 0.5
LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LOGIC_NETLIST = ROOT / "build" / "logic" / "sar_ctrl.spice"
ANALOG_BLOCKS = ("sar_sample", "sar_driver", "sar_bias", "sar_io")
DRAWN_BLOCKS = {"sar_cdac": ARRAY, "sar_preamp": PREAMP, "sar_latch": LATCH}


class Absent:
    """A figure that a run does not hold. It prints as missing and is listed."""

    def __init__(self, reason):
        self.reason = reason

    def __format__(self, spec):
        return "missing"


def present(*values):
    return all(not isinstance(value, Absent) for value in values)


class Reader:
    """Figures of the runs, each found or recorded as missing."""

    def __init__(self):
        self.missing = []
        self.logs = {}

    def lack(self, reason):
        if reason not in self.missing:
            self.missing.append(reason)
        return Absent(reason)

    def log(self, path):
        if path not in self.logs:
            self.logs[path] = read_figures(path.read_text()) if path.is_file() else None
        return self.logs[path]

    def figure(self, path, name):
        figures = self.log(path)
        if figures is None:
            return self.lack(f"{relative(path)}: no such log")
        if name not in figures:
            return self.lack(f"{relative(path)}: no figure {name}")
        return figures[name]


def scratch():
    """Plots wait here until the sheet is written."""
    return BLOCKS / "plots"


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# NUMBERS
def spread(values, typical=TYPICAL):
    """(least, its corner), the typical value and (greatest, its corner) over the corners given."""
    if not values:
        raise MeasurementError("no corner to spread")
    if not present(*values.values()):
        absent = next(value for value in values.values() if isinstance(value, Absent))
        return (absent, None), values.get(typical, absent), (absent, None)
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return (values[least], least), values.get(typical), (values[greatest], greatest)


def number(value, digits):
    if value is None:
        return "not run"
    if isinstance(value, Absent):
        return "missing"
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def at(pair, digits, corners):
    """A value with the corner it came from, unless every corner reads the same."""
    value, corner = pair
    text = number(value, digits)
    same = present(*corners.values()) and len({number(other, digits) for other in corners.values()}) == 1
    return f"{text} ({corner})" if corner and not same else text


# RUN FOLDERS
def bench_log(root, bench, where):
    folder = root / "spec" / bench / where
    for name in ("command.log", "post.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    return folder / "command.log"


def model_log(corner):
    return MODEL / corner / "spec" / "model" / corner / "command.log"


def model_parameters(corner):
    return MODEL / corner / "spec" / "model" / corner / "parameters.json"


def block_log(kind):
    bench, corner = BLOCK_RUNS[kind]
    return BLOCKS / f"{kind}_{corner}" / "spec" / bench / corner / "command.log"


def netlist_label(root, reader):
    """What signoff simulated for the drawn blocks: extracted array and comparator, or schematic."""
    folder = root / "netlists"
    extracted = [cell for cell in DRAWN_BLOCKS if (folder / f"{cell}.spice").is_file()]
    if len(extracted) == len(DRAWN_BLOCKS):
        return "extracted array and comparator"
    if not extracted and all((folder / f"{cell}.schematic.spice").is_file() for cell in DRAWN_BLOCKS):
        return "schematic"
    reader.lack(f"{relative(folder)}: extracted {', '.join(extracted) or 'none'} of {', '.join(DRAWN_BLOCKS)}, "
                "so the run can't be labelled")
    return "unlabelled"


def load_limits(path=LIMITS, array_path=ARRAY_LIMITS, project_path=PROJECT, block_paths=BLOCK_CONFIGS):
    """Corners and rows: the specification's locked rows, the array's, and the project's own rows."""
    data = tomllib.loads(Path(path).read_text())
    corners = {corner["name"]: corner for corner in data["corner"]}
    rows = {row["name"]: row for row in data["spec"]}
    for extra in (array_path, project_path, *block_paths):
        rows.update({row["name"]: row for row in tomllib.loads(Path(extra).read_text()).get("spec", [])})
    return corners, rows


def limit(rows, name):
    row = rows[name]
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def row_values(path, reader):
    """Sign-off values of each row by where it was judged."""
    values = {}
    if not path.is_file():
        reader.lack(f"{relative(path)}: no such table")
        return values
    with path.open() as table:
        for record in csv.DictReader(table):
            try:
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            except (KeyError, ValueError):
                raise MeasurementError(f"{relative(path)}: unreadable row {record}") from None
    return values


def row_at(values, row, where, reader):
    if where not in values.get(row, {}):
        return reader.lack(f"sign-off row {row} has no value at {where}")
    return values[row][where]


def stale_inputs(report):
    """Project files that changed since the sign-off run. Built files are left out, as a rebuild restamps them."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        if name.startswith("build/"):
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# AREA
def spice_value(word, scope):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    if word.startswith("{") and word.endswith("}"):
        try:
            return float(eval(word[1:-1], {"__builtins__": {}}, dict(scope)))
        except Exception as error:
            raise MeasurementError(f"{word}: {error}") from None
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.lower())
    if not match:
        raise MeasurementError(f"{word}: not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subcircuits(text):
    """name -> (default parameters, statements as word lists), comments and continuations resolved."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        line = line.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = found[words[1]] = (defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def device_area(found, cell, scope=None):
    """Drawn device area in cell, in m2: (gates and junctions of every MOS and resistor bodies, MIM plates)."""
    if cell not in found:
        raise MeasurementError(f"no subcircuit {cell}")
    defaults, statements = found[cell]
    local = {name: spice_value(value, {}) for name, value in defaults.items()}
    local.update(scope or {})
    devices, plates = 0.0, 0.0
    for words in statements:
        if not words[0].lower().startswith("x"):
            continue
        names = [index for index, word in enumerate(words) if "=" not in word]
        model = words[names[-1]]
        given = {key: spice_value(value, local)
                 for key, value in (word.split("=", 1) for word in words[names[-1] + 1:])}
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices += given["w"] * given["l"] + given.get("as", 0.0) + given.get("ad", 0.0)
        elif model in ("rhigh", "rppd", "rsil"):
            devices += given["w"] * given["l"]
        elif model == "cap_cmim":
            plates += given["w"] * given["l"]
        else:
            inner = device_area(found, model, given)
            devices, plates = devices + inner[0], plates + inner[1]
    return devices, plates


def logic_cell_area(netlist, lef):
    sizes = {}
    for match in re.finditer(r"MACRO\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S):
        sizes.setdefault(match.group(1), float(match.group(2)) * float(match.group(3)))
    area = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            if words[-1] not in sizes:
                raise MeasurementError(f"{words[-1]}: no size in the LEF")
            area += sizes[words[-1]]
    return area


def area_estimate(reader):
    """Estimated um2 of each block other than the array, with the device area behind it."""
    estimates = {}
    for cell in ANALOG_BLOCKS:
        path = ROOT / "circuits" / f"{cell}.spice"
        devices, plates = (value * 1e12 for value in device_area(subcircuits(path.read_text()), cell))
        estimates[cell] = (devices, plates, devices / ANALOG_FILL + plates)
    kit = Path(os.environ.get("PDK_ROOT", "")) / LEF
    if not kit.is_file() or not LOGIC_NETLIST.is_file():
        absent = reader.lack(f"{relative(LOGIC_NETLIST)} or the kit's LEF: not found (make logic)")
        estimates["sar_ctrl"] = (absent, 0.0, absent)
    else:
        cells = logic_cell_area(LOGIC_NETLIST.read_text(), kit.read_text())
        estimates["sar_ctrl"] = (cells, 0.0, cells / LOGIC_FILL)
    return estimates


# MODEL PLOTS
def linearity_figures(corner):
    """Nominal (DNL, INL) and those of every draw at one corner, from the parameters of the model run."""
    fit, sigma_um, _ = evaluate.load_parameters(model_parameters(corner))
    nominal = measures.linearity(evaluate.edges(Converter(fit.parameters)))
    drawn = [measures.linearity(evaluate.edges(Converter(parameters))) for parameters in evaluate.draws(fit, sigma_um)]
    return nominal, drawn


def tone_spectrum(corner):
    fit, _, _ = evaluate.load_parameters(model_parameters(corner))
    codes = evaluate.tone_record(evaluate.dynamic(fit.parameters))
    return measures.spectrum_db(codes) + evaluate.TONE_DBFS, measures.sndr(codes, evaluate.tone_bin())


def worst_corner(values, largest):
    return (max if largest else min)(values, key=values.get)


# SHEET
class Sheet:
    def __init__(self, reader):
        self.reader = reader
        self.lines = []

    def add(self, *lines):
        self.lines += lines

    def table(self, header, rows):
        self.add("| " + " | ".join(header) + " |", "|" + "---|" * len(header))
        self.add(*["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])
        self.add("")


def build(reader, draw=True):
    corners, rows = load_limits()
    names = list(corners)
    sheet = Sheet(reader)

    # SIGN-OFF RUN
    report_path = SIGNOFF / "report.json"
    if not report_path.is_file():
        raise MeasurementError(f"{relative(report_path)}: no sign-off run; run make signoff first")
    report = json.loads(report_path.read_text())
    for name in stale_inputs(report):
        reader.lack(f"{name} changed since the sign-off run in {relative(SIGNOFF)}")
    absent_benches = {bench for bench in ("model", "agreement")
                      if any(f"no [[bench]] named {bench}" in item.get("text", "")
                             for item in report["checks"]["spec"]["items"])}
    for bench in sorted(absent_benches):
        reader.lack(f"the sign-off run in {relative(SIGNOFF)} has no {bench} bench")
    values = row_values(SIGNOFF / "spec" / "values.csv", reader)
    label = netlist_label(SIGNOFF, reader)

    # FIGURES BY CORNER
    codes = {corner: row_at(values, "codes_corners", corner, reader) for corner in names}
    samples = {f"{TYPICAL} sample {index}": row_at(values, "codes_mismatch", f"{TYPICAL} sample {index}", reader)
               for index in range(1, MISMATCH_SAMPLES + 1)}
    wake_logs = {corner: bench_log(SIGNOFF, "wake", corner) for corner in names}
    wake = {key: {corner: reader.figure(wake_logs[corner], key) for corner in names}
            for key in ("error_lsb", "early_error_lsb", "late_error_lsb", "code_error_lsb", "delay_us",
                        "early_delay_us", "probe_reset_delay_ns", "plates_at_release_v")}
    standby = {"fast": row_at(values, "standby_current", "fast", reader)}
    ibias = reader.figure(bench_log(SIGNOFF, "standby", "fast"), "ibias_na")
    power_logs = {corner: bench_log(SIGNOFF, "power", corner) for corner in names}
    power = {key: reader.figure(power_logs[TYPICAL], key) for key in ("total_uw", "vdd_uw", "vref_uw", "analog_uw")}
    vddl = {key: {corner: reader.figure(power_logs[corner], key) for corner in names}
            for key in ("vddl_droop_pct", "code_mismatches")}
    model = {key: {corner: reader.figure(model_log(corner), key) for corner in names}
             for key in ("dnl_lsb", "inl_lsb", "sndr_db", "dnl_nominal_lsb", "inl_nominal_lsb", "sndr_nominal_db",
                         "noise_uv", "offset_mv", "attenuation", "draws", "tone_bin",
                         *[f"sndr_{term}_alone_db" for term in ("array", *evaluate.TERMS)])}
    for key, row in (("dnl_lsb", "dnl"), ("inl_lsb", "inl"), ("sndr_db", "sndr")):
        for corner in names if "model" not in absent_benches else []:
            signed = values.get(row, {}).get(corner)
            ours = model[key][corner]
            if signed is None:
                reader.lack(f"sign-off row {row} has no value at {corner} "
                            f"to compare with {relative(model_log(corner))}")
            elif present(ours) and abs(signed - ours) > 1e-3 * max(1.0, abs(ours)):
                reader.lack(f"{key} at {corner}: {ours} in {relative(model_log(corner))}, {signed} in the sign-off run")
    agreement = {corner: row_at(values, "agreement", corner, reader) if "agreement" not in absent_benches
                 else Absent("no agreement bench") for corner in names}
    near = {corner: row_at(values, "near_agreement", corner, reader) if "agreement" not in absent_benches
            else Absent("no agreement bench") for corner in names}
    array_values = row_values(ARRAY / "spec" / "values.csv", reader)
    array_dnl = {corner: row_at(array_values, "dac_dnl", corner, reader) for corner in names}
    array_samples = {f"{TYPICAL} sample {index}":
                     row_at(array_values, "dac_dnl_mismatch", f"{TYPICAL} sample {index}", reader)
                     for index in range(1, MISMATCH_SAMPLES + 1)}
    areas = {cell: drawn_area(cell, folder, reader) for cell, folder in DRAWN_BLOCKS.items()}
    preamp_offsets = [reader.figure(PREAMP / "spec" / "preamp" / f"{TYPICAL}_sample_{index}" / "run.log", "offset_mv")
                      for index in range(1, MISMATCH_SAMPLES + 1)]
    latch_values = row_values(LATCH / "spec" / "values.csv", reader)
    resolve = {corner: row_at(latch_values, "latch_resolve", corner, reader) for corner in names}

    # BLOCK RUNS
    meters = ammeter.metered(ammeter.SOURCE.read_text())[1]
    cells = {meter.block: meter.cell for meter in meters}
    block_standby = {block: reader.figure(block_log("standby"), f"{block}_na") for block in cells}
    block_power = {block: reader.figure(block_log("power"), f"{block}_uw") for block in cells}
    standby_total = reader.figure(block_log("standby"), "total_na")
    analog_total = reader.figure(block_log("power"), "total_uw")
    for name, ours, signed, unit in (("standby", standby_total, standby["fast"], "nA"),
                                     ("power", analog_total, power["analog_uw"], "uW")):
        if present(ours, signed) and abs(ours - signed) > 0.01 * abs(signed):
            reader.lack(f"blocks_{name} reads {ours} {unit} against {signed} {unit} in the sign-off run")
    converted = [(reader.figure(power_logs[TYPICAL], f"code_{index}"), reader.figure(block_log("power"), f"code_{index}"))
                 for index in range(2 * len(POWER_RUNS))]
    if any(present(ours, theirs) and ours != theirs for ours, theirs in converted):
        reader.lack(f"blocks_power converted other codes than the power bench: {converted}")
    standby_label = netlist_label(BLOCKS / "standby_fast", reader)
    power_label = netlist_label(BLOCKS / "power_typ", reader)

    # PLOTS
    dnl_worst = worst_corner(model["dnl_lsb"], True) if present(*model["dnl_lsb"].values()) else None
    sndr_worst = worst_corner(model["sndr_db"], False) if present(*model["sndr_db"].values()) else None
    plotted = {}
    if draw and dnl_worst and sndr_worst:
        try:
            nominal, drawn = linearity_figures(dnl_worst)
            worst = max(float(np.abs(pair[0]).max()) for pair in [nominal, *drawn])
            if abs(worst - model["dnl_lsb"][dnl_worst]) > 1e-4:
                reader.lack(f"the plotted worst DNL {worst:.4f} LSB differs from {relative(model_log(dnl_worst))}")
            scratch().mkdir(parents=True, exist_ok=True)
            plots.linearity(scratch() / LINEARITY_PLOT, nominal, drawn,
                              f"model, extracted array, {dnl_worst} corner ({relative(MODEL / dnl_worst)})")
            levels, plotted_sndr = tone_spectrum(sndr_worst)
            if abs(plotted_sndr - model["sndr_nominal_db"][sndr_worst]) > 1e-3:
                reader.lack(f"the plotted SNDR {plotted_sndr:.3f} dB differs from {relative(model_log(sndr_worst))}")
            plots.spectrum(scratch() / SPECTRUM_PLOT, levels, evaluate.RATE, evaluate.tone_bin(),
                             f"model, {sndr_worst} corner, nominal array, SNDR {plotted_sndr:.2f} dB "
                             f"({relative(MODEL / sndr_worst)})")
            plotted = {"nominal": nominal, "sndr": plotted_sndr}
        except (OSError, KeyError, ValueError, measures.FigureError) as error:
            reader.lack(f"model plots: {error}")
    elif draw:
        reader.lack("model plots: the model runs lack DNL or SNDR at some corner")

    # WRITE
    estimates = area_estimate(reader)
    head(sheet, report, label, names, wake)
    electrical(sheet, corners, rows, label, codes, samples, wake, standby, ibias, power, vddl, model, agreement,
               near, array_dnl, array_samples, preamp_offsets, resolve,
               model_label=netlist_label(MODEL / TYPICAL, reader))
    linearity_section(sheet, rows, model, dnl_worst, plotted)
    spectrum_section(sheet, rows, model, sndr_worst, plotted)
    wake_section(sheet, names, wake, label)
    power_section(sheet, cells, block_standby, block_power, standby_total, analog_total, standby, power,
                  standby_label, power_label, label)
    area_section(sheet, areas, estimates)
    closing(sheet)
    return sheet


# SECTIONS
DIAGRAM = r"""
 INP -1k- gates x11 -+- BPP[9:0],BPT -[ DAC P, 1024 Cu ]- TOPP -+
                     |   drivers to VREF / VSS, tri-state       +- preamp - StrongARM - SR -> SAR logic (VDDL) -> DOUT, VALID, READY
 INN -1k- gates x11 -+- BPN[9:0],BNT -[ DAC N, 1024 Cu ]- TOPN -+                                ^ CLK, PD through sar_io
          top-plate switches to VCM; IBIAS -> bias mirror -> preamp tail; VREF -> rhigh divider -> VCM
"""

PINS = [
    ("VDD, VSS", "supply", "1.08 to 1.32 V", ""),
    ("VREF", "input", "0.9 V", "DAC reference and VCM divider"),
    ("IBIAS", "input", "1 uA into the pin", "blocked in power-down"),
    ("INP, INN", "input", "0 to 0.9 V", "common mode 0.45 V, driven through 1 kOhm"),
    ("CLK", "input", "2.8 MHz", "14 cycles a conversion"),
    ("PD", "input", "", "high for power-down, asynchronous, and high at power-up"),
    ("DOUT[9:0]", "output", "", "offset binary, valid while VALID is high"),
    ("VALID", "output", "", "high for one cycle a conversion"),
    ("READY", "output", "", "high from the first track after release"),
]

FRAME = [
    ("0 to 2.5T", "track", "the bottom-plate gates follow the inputs, the top plates sit at VCM and the drivers "
                           "are off"),
    ("2.5T, falling edge", "sample", "the top-plate switches open"),
    ("3T, rising edge", "hold", "the bottom-plate gates open"),
    ("3.5T, falling edge", "first trial", "the drivers turn on with the trial code 1000000000"),
    ("4T to 13T, rising edges", "bits", "the latch fires, its decision is stored on the next falling edge, "
                                        "and the next trial is set there"),
    ("13.5T, falling edge", "done", "the last decision is stored, DOUT and VALID update and the drivers turn off"),
    ("14T", "next track", "the bottom-plate gates close again"),
]


def block_verdict(folder):
    path = folder / "report.json"
    if not path.is_file():
        return "not run"
    return f"SIGNOFF {json.loads(path.read_text()).get('verdict', 'unknown')}"


def head(sheet, report, label, names, wake):
    sheet.add(
        "# giebel-sar datasheet",
        "",
        "giebel-sar is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on IHP SG13G2 (sg13_lv devices, "
        "cap_cmim capacitors). It converts the housekeeping channel of a power-management chip from 1.08 to 1.32 V "
        "and -40 to 125 C, and has a power-down pin with a 1 us wake-up. The inputs are sampled on the bottom plates "
        "of a binary-weighted cap_cmim DAC while the top plates sit at VCM, and conventional switching then tries "
        "the ten bits in one frame of 14 clock cycles.",
        "",
        "Every figure below is labelled by what was simulated. \"Extracted array and comparator\" means the whole "
        "circuit with the drawn DAC array, preamplifier and latch extracted (capacitance only) and the other blocks "
        "as schematics. \"Schematic\" means block "
        "schematics alone, and \"model\" means the Python converter model fitted from block benches at the same "
        "corner. Each figure names its run, and the runs are listed at the end.",
        "",
        f"The sign-off run of the macro ended SIGNOFF {report.get('verdict', 'unknown')}, and those of the drawn "
        "blocks " + ", ".join(f"{cell} {block_verdict(folder)}" for cell, folder in DRAWN_BLOCKS.items()) + ".",
        "",
    )
    if sheet.reader.missing:
        sheet.add("This sheet is incomplete. These figures are missing from the runs read:", "")
        sheet.add(*[f"- {reason}" for reason in sheet.reader.missing], "")
    sheet.add("## Block diagram", "", "```" + DIAGRAM + "```", "")
    sheet.add("## Pins", "")
    sheet.table(["pin", "direction", "range", "notes"], PINS)
    sheet.add(
        "## Timing",
        "",
        "The clock runs at 2.8 MHz (T = 357 ns), and one conversion takes 14 cycles (5.0 us), which gives "
        "200 kS/s. Each bit has T/2 for the DAC to settle and T/2 for the latch to resolve.",
        "",
    )
    sheet.table(["time in the frame", "phase", "action"], FRAME)
    sheet.add(
        "## Power-down and wake-up",
        "",
        "PD high puts the macro in power-down at once, and a conversion in progress is dropped without a VALID "
        "pulse. PD must be high at power-up.",
        "",
        "- A stacked PMOS header removes VDDL, the rail of the SAR logic and of the drivers' gate stages, and a "
        "clamp holds it at VSS.",
        "- sar_io stays on VDD. It blocks CLK and holds every analog control, the comparator clock, the bias "
        "enables, the VCM fast start, DOUT, VALID and READY at safe levels.",
        "- Series switches open every bias branch, and IBIAS is blocked.",
        "- The top-plate switches stay on, and the lower half of the VCM divider holds VCM at VSS, so both top "
        "plates sit at VSS however long the power-down lasts.",
        "",
        "When PD falls, VDDL returns, and a VDD-powered inverter releases the logic's reset a delay D later, once "
        "it sees VDDL up. A two-flop synchroniser in the logic passes the release on CLK, and the first track "
        "starts on the rising CLK edge at which its second flop releases, the second after the reset comes free. "
        "That is T + D to 2T + D after PD falls, by the phase of the release against CLK: "
        + "; ".join(f"{number(wake['early_delay_us'][corner], 2)} to {number(wake['delay_us'][corner], 2)} us "
                    f"at {corner} (D = {number(wake['probe_reset_delay_ns'][corner], 0)} ns)" for corner in names)
        + f" ({label}, wake, sign-off run). READY rises with it. A low-resistance section of the VCM divider is "
        "switched in from release until the first track, so that VCM settles in time for the earliest case.",
        "",
    )


def electrical(sheet, corners, rows, label, codes, samples, wake, standby, ibias, power, vddl, model, agreement,
               near, array_dnl, array_samples, preamp_offsets, resolve, model_label="schematic"):
    names = list(corners)
    table = []

    def spread_row(name, by_corner, unit, digits, limit_text, basis):
        shown = {corner: by_corner[corner] for corner in names if corner in by_corner}
        if len(shown) == 1:
            corner, value = next(iter(shown.items()))
            if corner == TYPICAL:
                cells = ["not run", number(value, digits), "not run"]
            else:
                cells = ["not run", "not run", f"{number(value, digits)} ({corner})"]
        else:
            least, typical, greatest = spread(shown)
            cells = [at(least, digits, shown), number(typical, digits), at(greatest, digits, shown)]
        table.append([name, *cells, unit, limit_text, basis])

    def design_row(name, by_corner, unit, digits, basis):
        spread_row(name, by_corner, unit, digits, "none", basis)

    design_row("supply VDD", {corner: corners[corner]["vdd"] for corner in names}, "V", 2, "corner definition")
    design_row("temperature", {corner: corners[corner]["temp"] for corner in names}, "C", 0, "corner definition")
    design_row("reference VREF", {corner: corners[corner]["params"]["vref"] for corner in names}, "V", 2,
               "corner definition")
    vref = {corner: corners[corner]["params"]["vref"] for corner in names}
    top = number(max(vref.values()), 2)
    table.append(["input, each side", "0", number(max(vref.values()) / 2, 3), top, "V", "none",
                  "design, typ is the common mode"])
    table.append(["full scale, differential", f"-{top}", "0", top, "V", "none", "design, 2 VREF over 1024 codes"])
    table.append(["resolution", "10", "10", "10", "bit", "none", "design"])
    table.append(["sample rate", "200", "200", "200", "kS/s", "none", "design, 2.8 MHz clock as in every bench"])
    spread_row("code error, eight fixed inputs", codes, "LSB", 0, limit(rows, "codes_corners"),
               f"{label}, codes, sign-off run")
    least, _, greatest = spread(samples)
    table.append([f"code error, {len(samples)} mismatch samples at typ", at(least, 0, samples), "n/a",
                  at(greatest, 0, samples), "LSB", limit(rows, "codes_mismatch"), f"{label}, codes, sign-off run"])
    spread_row("wake error, first conversion, earliest and latest phase", wake["error_lsb"], "LSB", 0,
               limit(rows, "wake"), f"{label}, wake, sign-off run")
    spread_row("every conversion after release, against the ideal code", wake["code_error_lsb"], "LSB", 0,
               limit(rows, "wake_codes"), f"{label}, wake, sign-off run")
    spread_row("release to first track, latest phase", wake["delay_us"], "us", 3, limit(rows, "wake_latency"),
               f"{label}, wake, sign-off run")
    spread_row("release to first track, earliest phase", wake["early_delay_us"], "us", 3, "none",
               f"{label}, wake, sign-off run")
    spread_row("power-down current, VDD and VREF", standby, "nA", 1,
               f"{limit(rows, 'standby_current')} (stretch {limit(rows, 'standby_current_stretch')})",
               f"{label}, logic on kit cells, standby, sign-off run")
    spread_row("IBIAS pin current in power-down", {"fast": ibias}, "nA", 1, "none",
               f"{label}, logic on kit cells, standby, sign-off run")
    spread_row("active power at 200 kS/s, VDD and VREF", {TYPICAL: power["total_uw"]}, "uW", 2,
               limit(rows, "active_power"), f"{label}, logic on kit cells, power, sign-off run")
    spread_row("VDDL droop below VDD while converting", vddl["vddl_droop_pct"], "%", 2, limit(rows, "vddl_droop"),
               f"{label}, logic on kit cells, power, sign-off run")
    spread_row("codes of the logic on kit cells against d_cosim, differing", vddl["code_mismatches"], "codes", 0,
               limit(rows, "logic_codes"), f"{label}, logic on kit cells, power, sign-off run")
    spread_row("DNL of the array's simulated bit weights", array_dnl, "LSB", 3, limit(rows, "dac_dnl"),
               "extracted, dac, sign-off run of the array")
    least, _, greatest = spread(array_samples)
    table.append([f"the same, {len(array_samples)} mismatch samples at typ", at(least, 3, array_samples), "n/a",
                  at(greatest, 3, array_samples), "LSB", limit(rows, "dac_dnl_mismatch"),
                  "extracted, dac, sign-off run of the array"])
    spread_row("DNL, worst over the nominal array and its draws", model["dnl_lsb"], "LSB", 3, limit(rows, "dnl"),
               "model, extracted array, model runs")
    spread_row("INL, the same", model["inl_lsb"], "LSB", 3, limit(rows, "inl"), "model, extracted array, model runs")
    spread_row("SNDR, -1 dBFS near Nyquist, worst draw (estimate)", model["sndr_db"], "dB", 2,
               f"{limit(rows, 'sndr')} (stretch {limit(rows, 'sndr_stretch')})",
               "model with comparator noise from .noise, model runs")
    spread_row("comparator noise, input referred (estimate)", model["noise_uv"], "uV rms", 1, "none",
               f"{model_label}, .noise in the model runs")
    noise_lsb = {corner: model["noise_uv"][corner] * 1e-6 / (2 * vref[corner] / 1024 * model["attenuation"][corner])
                 if present(model["noise_uv"][corner], model["attenuation"][corner]) else model["noise_uv"][corner]
                 for corner in names}
    spread_row("the same, in LSB at the plates (estimate)", noise_lsb, "LSB rms", 3, "none",
               f"noise of the {model_label}, model attenuation, model runs")
    spread_row("comparator offset, systematic", model["offset_mv"], "mV", 3, "none",
               f"{model_label}, comparator bench's binary search to 0.025 mV in the model runs")
    found = [value for value in preamp_offsets if present(value)]
    if len(found) > 1:
        preamp = {"mean": float(np.mean(found)), "sigma": float(np.std(found, ddof=1)),
                  "largest": float(np.max(np.abs(found)))}
    else:
        preamp = {key: Absent("preamplifier offsets") for key in ("mean", "sigma", "largest")}
    basis = f"extracted, preamp, {len(preamp_offsets)} mismatch samples at typ, sign-off run of the preamplifier"
    spread_row("preamplifier input offset from mismatch, mean", {TYPICAL: preamp["mean"]}, "mV", 2, "none", basis)
    spread_row("the same, sigma", {TYPICAL: preamp["sigma"]}, "mV", 2, "none", basis)
    spread_row("the same, largest magnitude", {TYPICAL: preamp["largest"]}, "mV", 2,
               limit(rows, "preamp_offset"), basis)
    mismatch_rows, mismatch_run = offset_rows(OFFSET_TABLE, names, sheet.reader)
    table += mismatch_rows
    spread_row("latch resolve time, 0.1 mV input", resolve, "ns", 1, limit(rows, "latch_resolve"),
               "extracted, latch, sign-off run of the latch")
    spread_row("model against transistors, eight codes", agreement, "LSB", 0, limit(rows, "agreement"),
               f"model and {label}, agreement, sign-off run")
    spread_row("model against transistors, six inputs 0.1 to 0.2 LSB beside transitions", near, "LSB", 0,
               limit(rows, "near_agreement"), f"model and {label}, agreement, sign-off run")

    sheet.add(
        "## Electrical characteristics",
        "",
        "Minimum and maximum are taken over the corners typ, slow and fast, each named beside its value, and typ "
        "is the typical corner. The slow corner is ss at 1.08 V and -40 C and the fast corner ff at 1.32 V and "
        "125 C, with the passives at their matching extremes. The standby current is judged at the fast corner and "
        "the active power at the typical corner alone, as the specification names them, so their other corners "
        "read \"not run\". No trim exists, and every error includes the offset. "
        "The random offset from device mismatch is given by the preamplifier's input offset over the eight "
        "mismatch samples of its own sign-off row, on the extracted block at typ. "
        + ("The whole comparator's offset over the mismatch samples of `make offset`, which runs the comparator "
           "bench on the schematic with the kit's mismatch on every MOS device, follows it and adds the latch's "
           "share." if mismatch_run else
           f"The comparator's random offset from device mismatch has no figure here, because `make offset` was "
           f"not run ({relative(OFFSET_TABLE)} is missing).")
        + " That offset also acts in the codes bench's mismatch samples, which draw the kit's mismatch for every "
        "MOS device, resistor and capacitor, but not in the model, whose offset is the schematic's.",
        "",
        "The comparator noise is an estimate from .noise, because ngspice has no periodic noise analysis and its "
        "devices are silent in transient. The SNDR rests on it and is therefore an estimate too.",
        "",
    )
    sheet.table(["parameter", "min", "typ", "max", "unit", "limit", "basis and run"], table)


def offset_rows(path, names, reader):
    """Rows of the comparator's offset from mismatch, and whether make offset's table was found."""
    parameters = ("comparator offset from mismatch, mean", "the same, sigma")
    if not path.is_file():
        return [[name, "not run", "not run", "not run", "mV", "none", f"`make offset` not run, no {relative(path)}"]
                for name in parameters], False
    try:
        found = offset.statistics(offset.read_table(path))
    except offset.OffsetError as error:
        raise MeasurementError(str(error)) from None
    counts = {corner: found[corner][0] for corner in names if corner in found}
    if len(set(counts.values())) == 1 and len(counts) == len(names):
        basis = f"{next(iter(counts.values()))} samples a corner"
    else:
        basis = ", ".join(f"{count} samples at {corner}" for corner, count in counts.items())
    basis = f"schematic, `make offset`, {basis} with fixed seeds, {relative(path)}"
    failures = [f"{found[corner][1]} at {corner}" for corner in counts if found[corner][1]]
    if failures:
        basis += f", failed samples left out: {', '.join(failures)}"
    rows = []
    for index, name in enumerate(parameters):
        values = {}
        for corner in names:
            value = found[corner][2 + index] if corner in found else None
            values[corner] = value if value is not None else reader.lack(
                f"{relative(path)}: no {name.split(', ')[-1]} at {corner}")
        least, typical, greatest = spread(values)
        rows.append([name, at(least, 2, values), number(typical, 2), at(greatest, 2, values), "mV", "none", basis])
    return rows, True


def linearity_section(sheet, rows, model, corner, plotted):
    sheet.add(
        "## Linearity",
        "",
        "DNL and INL are taken from the model's code edges against the line through the first and last edge. The "
        f"model bench computes them for the nominal extracted array and for {number(model['draws'].get(TYPICAL), 0)} "
        "capacitor-mismatch draws with a fixed seed, each unit drawn with the kit's cap_cmim mismatch, and reports "
        "the worst over all of them as dnl_lsb and inl_lsb. The nominal figures alone are listed as well.",
        "",
    )
    sheet.table(["corner", "DNL nominal", "DNL worst", "INL nominal", "INL worst"],
                [[corner_name, number(model["dnl_nominal_lsb"][corner_name], 3),
                  number(model["dnl_lsb"][corner_name], 3), number(model["inl_nominal_lsb"][corner_name], 3),
                  number(model["inl_lsb"][corner_name], 3)] for corner_name in model["dnl_lsb"]])
    if plotted:
        sheet.add(
            f"The plot shows the {corner} corner, which has the largest DNL. The line is the nominal extracted "
            "array, and the grey band spans the draws at each code (model, extracted array, "
            f"{relative(model_parameters(corner))}).",
            "",
            f"![DNL and INL]({LINEARITY_PLOT})",
            "",
        )
    else:
        sheet.add("The linearity plot is missing, because the model runs lack its figures.", "")

    if not LINEARITY.is_file():
        sheet.add(f"No long sweep was found ({relative(LINEARITY)} is written by `make linearity`).", "")
        return
    records = [line for line in LINEARITY.read_text().splitlines() if line and not line.startswith("#")]
    summary = []
    for record in csv.DictReader(records):
        entry = summary[-1] if summary and summary[-1][0] == record["corner"] else None
        if entry is None:
            entry = (record["corner"], [], [])
            summary.append(entry)
        entry[1].append(float(record["dnl_lsb"]))
        entry[2].append(float(record["inl_lsb"]))
    dnl_limit, inl_limit = rows["dnl"]["max"], rows["inl"]["max"]
    sheet.add(
        f"`make linearity` swept the fitted model over a separate set of draws with their own seed and wrote every "
        f"draw to {relative(LINEARITY)} (model, extracted array, failures included).",
        "",
    )
    sheet.table(["corner", "draws", "DNL median", "DNL worst", f"over {dnl_limit:g} LSB", "INL median", "INL worst",
                 f"over {inl_limit:g} LSB"],
                [[name, len(dnl), number(float(np.median(dnl)), 3), number(max(dnl), 3),
                  sum(value > dnl_limit for value in dnl), number(float(np.median(inl)), 3), number(max(inl), 3),
                  sum(value > inl_limit for value in inl)] for name, dnl, inl in summary])


def spectrum_section(sheet, rows, model, corner, plotted):
    sheet.add("## Spectrum", "")
    if not corner:
        sheet.add("The spectrum is missing, because the model runs lack SNDR at some corner.", "")
        return
    terms = {term: model[f"sndr_{term}_alone_db"][corner] for term in ("array", *evaluate.TERMS)}
    sheet.add(
        f"The model converts a coherent -1 dBFS tone in bin {number(model['tone_bin'][corner], 0)} of "
        f"{evaluate.RECORD} samples, near Nyquist, with every error term on and a fixed noise seed. The worst corner "
        f"is {corner}, where the model bench ({relative(MODEL / corner)}) reports "
        f"{number(model['sndr_db'][corner], 2)} dB as the worst over the nominal array and "
        f"its draws, and {number(model['sndr_nominal_db'][corner], 2)} dB for the nominal array that is plotted. "
        "These are estimates, because the comparator noise is an estimate from .noise.",
        "",
    )
    if plotted:
        sheet.add(f"![Spectrum]({SPECTRUM_PLOT})", "")
    table, costs = [], {}
    base = terms["array"]
    for term, value in terms.items():
        if not present(value, base):
            table.append([term.replace("_", " "), number(value, 2), "missing"])
            continue
        added = evaluate.noise_power(value) - (0.0 if term == "array" else evaluate.noise_power(base))
        if term != "array":
            costs[term] = added
        table.append([term.replace("_", " "), number(value, 2), number(added, 4)])
    sheet.add(
        "Each term below was run alone on the nominal extracted array in the same model run. The array row holds "
        "the array with every other term off, quantisation included, and each other row the noise and distortion "
        "that its term adds to it.",
        "",
    )
    sheet.table(["term", "SNDR alone (dB)", "noise added (LSB2)"], table)
    if costs and len(costs) == len(evaluate.TERMS):
        largest = max(costs, key=costs.get)
        sheet.add(f"The {largest.replace('_', ' ')} term costs most at the {corner} corner.", "")


def wake_section(sheet, names, wake, label):
    sheet.add(
        "## Wake-up",
        "",
        "Each run of the wake bench starts in power-down from the operating point with PD high, where leakage and "
        "the power-down hold set every node, with 1e13 Ohm shunts on the nodes that nothing drives. It checks "
        "that every output and switch control holds its power-down level, and releases PD for codes 8 and 1015 "
        "at two phases. A probe run "
        "measures the reset delay D and the clock's edges. The earliest phase releases PD so that the reset comes "
        "free 3 ns before a rising edge, which then starts the synchroniser; the latest releases it so that the "
        "reset comes free 3 ns after that edge, and the synchroniser starts one period later. Each run checks "
        "from its own waveforms that it reached its phase. Every first conversion must read within the "
        "specification's limit of its settled code, every conversion after the release within 3 LSB of its ideal "
        "code, and the latest phase's first track must come within 1.00 us "
        f"({label}, sign-off run). No phase gives a track exactly 1.00 us after release. The last column gives the "
        "highest level of either top plate or VCM at any release.",
        "",
    )
    rows = []
    for corner in names:
        rows.append([corner, number(wake["probe_reset_delay_ns"][corner], 1),
                     number(wake["early_delay_us"][corner], 3), number(wake["early_error_lsb"][corner], 0),
                     number(wake["delay_us"][corner], 3), number(wake["late_error_lsb"][corner], 0),
                     number(wake["code_error_lsb"][corner], 0), number(wake["plates_at_release_v"][corner], 4)])
    sheet.table(["corner", "release to reset release D (ns)", "release to first track, earliest (us)",
                 "wake error, earliest (LSB)", "release to first track, latest (us)",
                 "wake error, latest (LSB)", "code error after release (LSB)",
                 "top plates and VCM at release, highest (V)"], rows)


def block_name(block, cells):
    cell = cells[block]
    return f"{cell} (logic on VDDL)" if cell == "sar_ctrl" else cell


def power_section(sheet, cells, block_standby, block_power, standby_total, analog_total, standby, power,
                  standby_label, power_label, label):
    sheet.add(
        "## Power by block",
        "",
        "The block figures come from a copy of the macro's netlist in which each block's VDD, VREF and VDDL pins "
        "pass through their own 0 V source (written by giebel/ammeter.py). A block's figure is the sum over its "
        "pins, positive into the block. sar_io drives VDDL through its header, so its VDDL pin carries the other "
        "blocks' VDDL current outward, and its own figure is what remains. The block benches fail unless the "
        "blocks add up to the supply total within 1%.",
        "",
        f"Active power was read at the typical corner over the same two frames as the power bench, one in each of "
        f"its two runs, with the "
        f"logic in d_cosim, which draws no current ({power_label}, blocks_power, "
        f"{relative(block_log('power').parent)}). VDDL is counted at VDD, which supplies it through the header. "
        "The logic's share is the power bench's total with the logic on kit cells less the analog total of this "
        "run. The two totals come from separate simulations, and both convert the same codes.",
        "",
    )
    rows = []
    order = sorted((block for block in cells if block != "ctrl"),
                   key=lambda block: -block_power[block] if present(block_power[block]) else 0)
    for block in order:
        rows.append([block_name(block, cells), number(block_power[block], 2)])
    rows.append(["analog blocks together", number(analog_total, 2)])
    logic = power["total_uw"] - analog_total if present(power["total_uw"], analog_total) else analog_total
    rows.append(["sar_ctrl and its clock, by difference", number(logic, 2)])
    rows.append(["total, logic on kit cells (power bench)", number(power["total_uw"], 2)])
    sheet.table(["block", "uW at typ"], rows)
    sheet.add(
        f"The power bench's own d_cosim run read {number(power['analog_uw'], 2)} uW for the analog part "
        f"({label}, sign-off run).",
        "",
        f"Power-down current was read at the fast corner (125 C) in the window from 2 to 6 us with CLK running, "
        f"the logic on kit cells, and the inputs at 0 and 0.9 V, which is the worse input case "
        f"({standby_label}, blocks_standby, {relative(block_log('standby').parent)}). A negative figure is current "
        "that a block returns, such as gate current into the clamped VDDL.",
        "",
    )
    rows = []
    order = sorted(cells, key=lambda block: -block_standby[block] if present(block_standby[block]) else 0)
    for block in order:
        rows.append([block_name(block, cells), number(block_standby[block], 1)])
    rows.append(["total, VDD and VREF", number(standby_total, 1)])
    rows.append(["standby bench, worse of both input cases (sign-off run)", number(standby["fast"], 1)])
    sheet.table(["block", "nA at fast"], rows)


def drawn_area(cell, folder, reader):
    """CELL.area_um2 that LVS reported in the block's own sign-off run."""
    path = folder / "report.json"
    if not path.is_file():
        return reader.lack(f"{relative(path)}: no sign-off run of {cell}")
    area = json.loads(path.read_text())["figures"].get(f"{cell}.area_um2")
    return area if area is not None else reader.lack(f"{relative(path)}: no figure {cell}.area_um2")


DRAWN_NAMES = {"sar_cdac": "sar_cdac, both arrays", "sar_preamp": "sar_preamp", "sar_latch": "sar_latch"}


def area_section(sheet, areas, estimates):
    rows = [[DRAWN_NAMES[cell], number(area, 0), "n/a", "n/a", f"drawn, LVS, sign-off run of {cell}"]
            for cell, area in areas.items()]
    total = sum(areas.values()) if present(*areas.values()) else Absent("drawn area")
    for cell, (devices, plates, block) in estimates.items():
        basis = (f"estimate, kit cell areas at {LOGIC_FILL:.0%} utilisation" if cell == "sar_ctrl" else
                 f"estimate, devices at {ANALOG_FILL:.0%} fill, plus the MIM plates")
        rows.append([cell, number(block, 0), number(devices, 0), number(plates, 0), basis])
        total = total + block if present(total, block) else total
    rows.append(["macro, estimate", number(total, 0), "n/a", "n/a", "sum of the above"])
    sheet.add(
        "## Area",
        "",
        "The DAC array, the preamplifier and the latch are drawn, and their areas are the figures CELL.area_um2 "
        "that LVS reported. The other blocks are estimated from their schematics. The gate and junction areas of "
        f"every MOS and the bodies of the resistors are taken to fill {ANALOG_FILL:.0%} of the block, and the MIM "
        f"plates are added at their own area. The logic is estimated from the kit's cell sizes in the synthesised "
        f"netlist, placed at {LOGIC_FILL:.0%} utilisation. The wiring between blocks and the macro's outline are "
        "not included, so the total is an estimate and not a drawn figure.",
        "",
    )
    sheet.table(["block", "area (um2)", "devices or cells (um2)", "MIM (um2)", "basis"], rows)
    sheet.add("## Layout", "", "The drawn DAC array, from `make dac-png`:", "", "![DAC array](sar_cdac.png)", "",
              "The preamplifier and the latch, from `make comparator-png`:", "",
              "![sar_preamp](sar_preamp.png)", "", "![sar_latch](sar_latch.png)", "")


def benches_run(root):
    folder = root / "spec"
    return sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else ["none"]


def closing(sheet):
    sheet.add(
        "## Stability and start-up",
        "",
        "No amplifier in the macro has feedback and no block biases itself, so no stability or start-up figure "
        "applies. The preamplifier is open-loop, the latch is regenerative, and the bias block mirrors the external "
        "IBIAS current.",
        "",
        "## Runs",
        "",
    )
    sheet.table(["run", "folder", "what it holds"], [
        ["sign-off run", relative(SIGNOFF), "signoff run signoff/giebel_sar.toml, with the benches "
                                            + ", ".join(benches_run(SIGNOFF))],
        ["sign-off run of the array", relative(ARRAY), "signoff run signoff/sar_cdac.toml: DRC, LVS, extraction"],
        ["sign-off run of the preamplifier", relative(PREAMP),
         "signoff run signoff/sar_preamp.toml: DRC, LVS, extraction, preamp"],
        ["sign-off run of the latch", relative(LATCH), "signoff run signoff/sar_latch.toml: DRC, LVS, extraction, latch"],
        ["model runs", f"{relative(MODEL)}/CORNER", "make model: the model bench at each corner, parameters.json"],
        ["block runs", f"{relative(BLOCKS)}/standby_fast, {relative(BLOCKS)}/power_typ",
         "signoff sim of blocks_standby and blocks_power"],
    ])


def render(sheet):
    text = "\n".join(sheet.lines).rstrip() + "\n"
    origin = ", ".join(str(relative(path)) for path in (SIGNOFF, ARRAY, PREAMP, LATCH, MODEL, BLOCKS))
    return f"<!-- Generated by giebel/datasheet.py (make datasheet) from {origin}; do not edit. -->\n" + text


def main(argv=None):
    global BLOCKS
    parser = argparse.ArgumentParser(prog="giebel.datasheet")
    parser.add_argument("--partial", action="store_true",
                        help="write the sheet with missing figures marked, and still exit non-zero")
    parser.add_argument("--output", type=Path, default=SHEET)
    parser.add_argument("--blocks", type=Path, default=BLOCKS, help="folder of the block runs")
    args = parser.parse_args(argv)
    BLOCKS = args.blocks.resolve()
    reader = Reader()
    try:
        sheet = build(reader)
    except (MeasurementError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if reader.missing:
        print("datasheet: missing figures:", file=sys.stderr)
        print("\n".join(f"  {reason}" for reason in reader.missing), file=sys.stderr)
        if not args.partial:
            print(f"datasheet: {relative(args.output)} not written", file=sys.stderr)
            return 1
    for name in (LINEARITY_PLOT, SPECTRUM_PLOT):
        if (scratch() / name).is_file():
            os.replace(scratch() / name, args.output.parent / name)
    args.output.write_text(render(sheet))
    print(f"datasheet: wrote {relative(args.output)}" + (" with missing figures" if reader.missing else ""))
    return 1 if reader.missing else 0


if __name__ == "__main__":
    sys.exit(main())
