"""Worst DNL of the differential DAC from the bit-line shares that benches/dac.sp simulated.

Each bit line j, driven alone, moves the top plates by a_j (TOPP) and b_j (TOPN) per volt.
Bottom plates sample VINP (P lines) and VINN (N lines); then a trial code D puts P bit k at
VREF d_k and N bit k at VREF (1 - d_k), with the P termination at VSS and the N termination at
VREF. Charge conservation on the floating plates gives

    V(TOPP) - V(TOPN) = VREF (sum_k d_k W_k - sum_k (a_nk - b_nk) - (a_nt - b_nt))
                        - sum_j (a_pj - b_pj) VINP - sum_j (a_nj - b_nj) VINN

    W_k = (a_pk - b_pk) - (a_nk - b_nk)

The comparator keeps bit k while the input term reaches the DAC level VREF sum_k d_k W_k plus a
constant, so the transition into code D lies at T(D) = sum_k d_k W_k, up to an offset and a gain.
With ideal units a_pk = b_nk = 2^k g and no cross terms, W_k = 2^(k+1) g and every transition
falls on a whole LSB. The terminations only shift the offset, so DNL depends on W_k alone.
"""

import math
import os
import sys
from pathlib import Path

BITS = 10
CODES = 2 ** BITS
SIDES = ("p", "n")
LABELS = [*(str(bit) for bit in reversed(range(BITS))), "t"]


class DnlError(Exception):
    pass


def line_names():
    return [f"b{side}{label}" for side in SIDES for label in LABELS]


def read_shares(folder):
    """{line: (share of TOPP, share of TOPN)} from the deck's dac_vLINE.txt tables."""
    shares = {}
    for line in line_names():
        path = Path(folder) / f"dac_v{line}.txt"
        if not path.is_file():
            raise DnlError(f"{path}: no such table")
        rows = [row.split() for row in path.read_text().splitlines() if row.strip()]
        if len(rows) != 1 or len(rows[0]) != 4:
            raise DnlError(f"{path}: expected one row of frequency, TOPP share, frequency, TOPN share")
        try:
            values = [float(field) for field in rows[0]]
        except ValueError as error:
            raise DnlError(f"{path}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise DnlError(f"{path}: not a number")
        shares[line] = (values[1], values[3])
    for bit in range(BITS):
        if shares[f"bp{bit}"][0] <= 0 or shares[f"bn{bit}"][1] <= 0:
            raise DnlError(f"bit {bit} does not move its own top plate up")
    return shares


def weights(shares):
    """Differential weight W_k of each bit, and that of the terminations."""
    def differential(label):
        (a_p, b_p), (a_n, b_n) = shares[f"bp{label}"], shares[f"bn{label}"]
        return (a_p - b_p) - (a_n - b_n)

    return [differential(str(bit)) for bit in range(BITS)], differential("t")


def transitions(bit_weights):
    """Input level at which the SAR output first reaches each code 1 to 1023.

    The SAR keeps bit k while the input is at least the DAC level of the trial code, so its
    output never falls as the input rises, and it changes only at a DAC level of some code.
    """
    level = [sum(bit_weights[k] for k in range(BITS) if code >> k & 1) for code in range(CODES)]

    def convert(value):
        code = 0
        for k in reversed(range(BITS)):
            if value >= level[code | 1 << k]:
                code |= 1 << k
        return code

    found = []
    for value in sorted(set(level[1:])):
        while len(found) < convert(value):
            found.append(value)
    if len(found) != CODES - 1:
        raise DnlError("the weights never reach the top code")
    return found


def dnl(bit_weights):
    """DNL of codes 1 to 1022, in LSB of the end-point line."""
    if any(weight <= 0 for weight in bit_weights):
        raise DnlError("a bit weight is not positive")
    levels = transitions(bit_weights)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    return [(levels[n + 1] - levels[n]) / step - 1 for n in range(len(levels) - 1)]


def worst(values):
    """(code, DNL) of the largest magnitude; codes count from 1."""
    index = max(range(len(values)), key=lambda n: abs(values[n]))
    return index + 1, values[index]


def main(argv=None):
    folder = (argv or [None])[0] or os.environ.get("SIGNOFF_DIR", ".")
    try:
        shares = read_shares(folder)
        bit_weights, termination = weights(shares)
        code, value = worst(dnl(bit_weights))
    except DnlError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    unit = (sum(bit_weights) + termination) / CODES
    for bit in reversed(range(BITS)):
        print(f"weight_{bit} = {bit_weights[bit] / unit:.5f}")
    print(f"weight_t = {termination / unit:.5f}")
    print(f"gain_p = {sum(shares[line][0] for line in line_names() if line.startswith('bp')):.5f}")
    print(f"gain_n = {sum(shares[line][1] for line in line_names() if line.startswith('bn')):.5f}")
    print(f"dnl_code = {code}")
    print(f"dnl_signed_lsb = {value:.5f}")
    print(f"dnl_lsb = {abs(value):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
