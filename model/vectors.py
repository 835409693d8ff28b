import argparse
import math
import sys
from pathlib import Path

import numpy as np

from model.converter import BITS, CODES, LINE_UNITS, Converter, Parameters, ideal_coupling

# fixed seeds
MISMATCH_SEED = 4101      # unit capacitor draws of the bench's array
INPUT_SEED = 4102         # random inputs

# The kit's cap_cmim scales each instance by 1 + N(0, 0.01) / sqrt(area in um2)
# (IHP SG13G2 ngspice models, capacitors_mod_mismatch.lib, subcircuit cap_cmim).
UNIT_SIDE_UM = 1.8
UNIT_SIGMA = 0.01 / math.sqrt(UNIT_SIDE_UM * UNIT_SIDE_UM)

RANDOM_INPUTS = 48
OVERRANGE = (-1000.0, -600.0, -512.5, 511.5, 600.0, 1000.0)
EDGE_STEP = 0.1           # LSB either side of a code transition

# An input this close to a threshold would let the summation order decide the bit.
THRESHOLD_MARGIN = 1e-6


class VectorError(Exception):
    pass


def unit_counts():
    return dict(LINE_UNITS)


def mismatch_converter(seed=MISMATCH_SEED):
    """Converter whose every line carries the sum of its own units' draws, the same on both sides."""
    rng = np.random.default_rng(seed)
    weights = {line: float(np.sum(1 + UNIT_SIGMA * rng.standard_normal(count))) for line, count in unit_counts().items()}
    return Converter(Parameters(coupling=ideal_coupling(weights=weights)))


def transitions():
    """Codes t at which the output steps from t - 1 to t: every carry k * 2^j, j = 1..9, and both end codes."""
    carries = {k << j for j in range(1, BITS) for k in range(1, CODES >> j)}
    return sorted(carries | {1, CODES - 1})


def threshold(base, weights, code):
    return base + sum(weight for bit, weight in zip(range(BITS - 1, -1, -1), weights) if code >> bit & 1)


def inputs(converter):
    base, weights = converter.linear_thresholds()
    edges = []
    for code in transitions():
        level = threshold(base, weights, code)
        edges += [level - EDGE_STEP, level + EDGE_STEP]
    rng = np.random.default_rng(INPUT_SEED)
    scattered = rng.uniform(-CODES / 2, CODES / 2, RANDOM_INPUTS)
    return np.concatenate([OVERRANGE, edges, scattered])


def trial_margin(base, weights, x):
    """Smallest distance of x from the thresholds that its own successive approximation meets."""
    code = 0
    nearest = math.inf
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        level = threshold(base, weights, trial)
        nearest = min(nearest, abs(x - level))
        if x > level:
            code = trial
    return nearest


def vectors(converter=None):
    converter = converter or mismatch_converter()
    base, weights = converter.linear_thresholds()
    x = inputs(converter)
    codes = converter.convert_static(x)
    for value in x:
        if trial_margin(base, weights, value) < THRESHOLD_MARGIN:
            raise VectorError(f"input {value!r} sits on a threshold")
    return base, weights, x, codes


def write(path, converter=None):
    base, weights, x, codes = vectors(converter)
    lines = [
        f"base {base!r}",
        "weights " + " ".join(repr(weight) for weight in weights),
        f"conversions {len(x)}",
    ]
    lines += [f"{float(value)!r} {int(code)}" for value, code in zip(x, codes)]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(x)


def read(path):
    """(base, weights, x, codes) from a vector file."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        if rows[0][0] != "base" or rows[1][0] != "weights" or rows[2][0] != "conversions":
            raise VectorError(f"{path}: header lines out of order")
        base = float(rows[0][1])
        weights = [float(word) for word in rows[1][1:]]
        count = int(rows[2][1])
        x = [float(row[0]) for row in rows[3:]]
        codes = [int(row[1]) for row in rows[3:]]
    except (OSError, IndexError, ValueError) as error:
        raise VectorError(f"{path}: {error}") from error
    if len(weights) != BITS or len(x) != count or any(len(row) != 2 for row in rows[3:]):
        raise VectorError(f"{path}: expected {BITS} weights and {count} conversions")
    return base, weights, np.array(x), np.array(codes)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.vectors")
    parser.add_argument("out", type=Path, help="vector file to write")
    options = parser.parse_args(arguments)
    try:
        count = write(options.out)
    except (OSError, VectorError) as error:
        print(f"vectors: {error}", file=sys.stderr)
        return 1
    print(f"vectors: {count} conversions in {options.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
