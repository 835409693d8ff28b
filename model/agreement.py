"""Agreement bench: the eight fixed inputs on the whole circuit and in the model fitted at the same corner."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from giebel import measure
from giebel.cases import ROOT, run_cases
from model.bench import corner_fit
from model.converter import Converter
from model.fit import FitError

PERIOD = 1 / 2.8e6
TEMPLATE = ROOT / "benches" / "codes.sp"


def transistor_conversions(vdd):
    """(vinp, vinn, code) of every conversion of the codes deck, inputs read at their sampling edge."""
    table_path = run_cases(TEMPLATE, {"codes": {}}, workers=1)["codes"]
    table = measure.read_table(table_path, measure.CODES_COLUMNS)
    rows = []
    for moment, code in measure.conversions(table, vdd, PERIOD):
        rows.append((measure.value_at(table["time"], table["vinp"], moment),
                     measure.value_at(table["time"], table["vinn"], moment), code))
    return rows


def compare(rows, converter, vref, expected=measure.FIXED_CODES):
    """(ideal, transistor code, model code) of the judged conversions; the model converts every row in order."""
    vinp = np.array([row[0] for row in rows])
    vinn = np.array([row[1] for row in rows])
    model_codes = converter.convert_sequence(vinp, vinn)
    judged = list(zip(rows, model_codes))[-len(expected):]
    ideals = [measure.ideal_code(row[0] - row[1], vref) for row, _ in judged]
    if tuple(ideals) != tuple(expected):
        raise measure.MeasurementError(f"inputs at sampling give codes {ideals}, not the fixed {list(expected)}")
    return [(ideal, row[2], int(model)) for ideal, (row, model) in zip(ideals, judged)]


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.9"))
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(transistor_conversions, vdd)
            fitted = pool.submit(lambda: corner_fit(directory / "model"))
            rows, fit = transistors.result(), fitted.result()
        triples = compare(rows, Converter(fit.parameters), vref)
    except (FitError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for ideal, transistor, model in triples:
        print(f"code_{ideal} = {transistor}")
        print(f"model_{ideal} = {model}")
    print(f"max_diff_lsb = {max(abs(transistor - model) for _, transistor, model in triples)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
