"""Agreement bench: the whole circuit against the model fitted at the same corner, on the eight fixed inputs and on inputs beside transitions."""

import os
import sys
from pathlib import Path

import numpy as np

from giebel import measure
from giebel.cases import ROOT, run_cases
from model.bench import corner_fit
from model.converter import Converter
from model.fit import FitError

PERIOD = 1 / 2.8e6
TEMPLATES = {"codes": ROOT / "benches" / "codes.sp", "near": ROOT / "benches" / "near.sp"}
# conversion order of benches/near.sp: each input 0.1 to 0.2 LSB beside a transition
NEAR_CODES = (1023, 0, 512, 1022, 511, 1)


def transistor_conversions(deck, vdd):
    """(vinp, vinn, code) of every conversion of a deck, inputs read at their sampling edge."""
    table_path = run_cases(TEMPLATES[deck], {deck: {}}, workers=1)[deck]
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
    # One simulation at a time: signoff counts a bench as one worker, and the power bench's long runs, which
    # come after this bench's in the queue, share the cores with it.
    try:
        transistors = {deck: transistor_conversions(deck, vdd) for deck in TEMPLATES}
        converter = Converter(corner_fit(directory / "model", workers=1).parameters)
        triples = compare(transistors["codes"], converter, vref)
        near = compare(transistors["near"], converter, vref, NEAR_CODES)
    except (FitError, measure.MeasurementError, KeyError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for ideal, transistor, model in triples:
        print(f"code_{ideal} = {transistor}")
        print(f"model_{ideal} = {model}")
    print(f"max_diff_lsb = {max(abs(transistor - model) for _, transistor, model in triples)}")
    for ideal, transistor, model in near:
        print(f"near_code_{ideal} = {transistor}")
        print(f"near_model_{ideal} = {model}")
    print(f"near_diff_lsb = {max(abs(transistor - model) for _, transistor, model in near)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
