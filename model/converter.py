"""Charge-redistribution equations of the giebel-sar converter.

Each top plate is a floating node once its switch opens. Its voltage at a
trial follows from charge conservation against every net it couples to:

    M (Vtop - Vtop0) = B (L(d) - S) + q

where B holds the capacitances from topp and topn to each driven net, M is
the 2 x 2 matrix of the plates' total capacitances less their mutual one,
L(d) are the nets' levels for the trial code d, S their levels at sampling,
and q the charge that leaked off the plates since sampling. The comparator
answers 1, and the bit is kept, when topn - topp exceeds its offset.
"""

from dataclasses import dataclass, field, replace

import numpy as np

BITS = 10
CODES = 2 ** BITS
SIDES = ("p", "n")
LINES = [str(bit) for bit in reversed(range(BITS))] + ["t"]
LINE_UNITS = {line: (2 ** int(line) if line != "t" else 1) for line in LINES}  # units a side, termination last
BOLTZMANN = 1.380649e-23
PERIOD = 1 / 2.8e6


def net_names():
    """Driven nets in the order of the columns of B: both sides' bit lines, then vss and the external load."""
    return [f"b{side}{line}" for side in SIDES for line in LINES] + ["vss", "external"]


NETS = net_names()


@dataclass
class Parameters:
    """Everything the equations need, in SI units. Defaults give the ideal converter."""

    coupling: np.ndarray             # B, 2 x len(NETS), farad
    mutual: float = 0.0              # topp to topn, farad
    vref: float = 0.9                # the drivers' swing on the bit lines (step bench's hold)
    vcm: float = 0.45
    input_cm: float = 0.45
    offset: float = 0.0              # comparator, volts at its input, topn - topp
    noise: float = 0.0               # comparator, rms volts at its input
    temperature: float = 25.0        # Celsius, for kT/C
    source_resistance: float = 1e3   # per side, ohm
    ron_levels: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.9]))
    ron_side: np.ndarray = field(default_factory=lambda: np.zeros(2))   # ohm, all gates of a side in parallel
    ron_top: float = 0.0             # ohm, top-plate switch at VCM (sample_ron bench), in series while tracking
    memory: float = 0.0              # share of a bottom-plate step left on the plates at sampling
    leak_conductance: float = 0.0    # S, each plate towards VCM, fitted to the step bench's hold drift
    sampling_noise: bool = False     # kT/C on the plates at sampling
    comparator_noise: bool = False

    @property
    def lsb(self):
        return 2 * self.vref / CODES

    def side_capacitance(self, side):
        """Capacitance from one top plate to its own side's bit lines."""
        row = SIDES.index(side)
        return sum(self.coupling[row, NETS.index(f"b{side}{line}")] for line in LINES)

    def total(self, side):
        return self.coupling[SIDES.index(side)].sum() + self.mutual


def ideal_coupling(unit=5.148e-15, weights=None):
    """B of an ideal array: 2^bit units on each bit line, one termination unit, nothing else."""
    weights = weights or LINE_UNITS
    coupling = np.zeros((2, len(NETS)))
    for row, side in enumerate(SIDES):
        for line in LINES:
            coupling[row, NETS.index(f"b{side}{line}")] = weights[line] * unit
    return coupling


class Converter:
    def __init__(self, parameters):
        self.p = parameters
        p = parameters
        self.matrix = np.array([[p.total("p"), -p.mutual], [-p.mutual, p.total("n")]])
        self.inverse = np.linalg.inv(self.matrix)
        self.transfer = self.inverse @ p.coupling   # plate volts per net volt
        self.levels_base, self.levels_per_bit = self._level_tables()
        # plate volts: from the trial code's bits, from the code-independent levels, and per volt of each side's input
        self.plate_per_bit = self.levels_per_bit @ self.transfer.T
        self.plate_base = self.levels_base @ self.transfer.T
        self.plate_per_input = self.sample_levels(np.ones(2), np.zeros(2))[0] @ self.transfer.T, \
            self.sample_levels(np.zeros(2), np.ones(2))[0] @ self.transfer.T

    @classmethod
    def ideal(cls, **overrides):
        return cls(Parameters(coupling=ideal_coupling(), **overrides))

    def with_parameters(self, **changes):
        return Converter(replace(self.p, **changes))

    # DRIVEN LEVELS
    def _level_tables(self):
        """Net levels as base + sum of d_bit * per_bit[bit]; bp follows d, bn its complement."""
        vref = self.p.vref
        base = np.zeros(len(NETS))
        per_bit = np.zeros((BITS, len(NETS)))
        for bit in range(BITS):
            base[NETS.index(f"bn{bit}")] = vref
            per_bit[bit, NETS.index(f"bp{bit}")] = vref
            per_bit[bit, NETS.index(f"bn{bit}")] = -vref
        base[NETS.index("bnt")] = vref
        return base, per_bit

    def levels(self, codes):
        """Net levels for trial codes (array of ints), shape (..., nets)."""
        codes = np.asarray(codes)
        bits = (codes[..., None] >> np.arange(BITS)) & 1
        return self.levels_base + bits @ self.levels_per_bit

    def sample_levels(self, vinp, vinn):
        """Net levels while tracking: every bit line at its side's input, vss and the external load fixed."""
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, float), np.asarray(vinn, float))
        levels = np.zeros(vinp.shape + (len(NETS),))
        for line in LINES:
            levels[..., NETS.index(f"bp{line}")] = vinp
            levels[..., NETS.index(f"bn{line}")] = vinn
        return levels

    def difference(self, plates):
        """Comparator input, topn - topp."""
        return plates[..., 1] - plates[..., 0]

    # STATIC THRESHOLDS
    def inputs(self, x):
        """Side voltages for differential inputs x in LSB about the input common mode."""
        x = np.asarray(x, float)
        half = x * self.p.lsb / 2
        return self.p.input_cm + half, self.p.input_cm - half

    def linear_thresholds(self):
        """(base, weights): the bit is kept when x > base + sum(d_bit * weights[bit]), x in LSB.

        Exact for the static equations (no noise, memory or leakage), which are
        linear in d and in the input. weights[0] belongs to bit 9.
        """
        def response(code, x):
            vinp, vinn = self.inputs(x)
            plates = (self.levels(code) - self.sample_levels(vinp, vinn)) @ self.transfer.T
            return self.difference(plates)

        slope = response(0, 1.0) - response(0, 0.0)
        base_response = response(0, 0.0)
        base = (self.p.offset - base_response) / slope
        weights = [float((response(0, 0.0) - response(1 << bit, 0.0)) / slope) for bit in reversed(range(BITS))]
        return float(base), weights

    def convert_static(self, x):
        """Codes for inputs x in LSB, with no noise, memory, leakage or tracking error."""
        base, weights = self.linear_thresholds()
        weights = np.array(weights[::-1])  # by bit number
        x = np.asarray(x, float)
        code = np.zeros(x.shape, dtype=int)
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            threshold = base + ((trial[..., None] >> np.arange(BITS)) & 1) @ weights
            code = np.where(x > threshold, trial, code)
        return code

    # DYNAMIC CONVERSION
    def track_delay(self, v):
        """First-order delay of a side's sampling network at input level v.

        The charge on a side's array flows through the source, the bottom-plate gates and the
        top-plate switch in series, so all three set the delay.
        """
        ron = np.interp(v, self.p.ron_levels, self.p.ron_side)
        return (self.p.source_resistance + ron + self.p.ron_top) * self.p.side_capacitance("p")

    def leak_current(self, deviation):
        """Current charging a plate that sits deviation volts from VCM.

        The step bench's hold sees only the plates' difference, and the two plates of a
        differential array always sit equally far either side of VCM, so only the odd part of
        the plates' leakage reaches a decision. It is taken as one conductance towards VCM.
        """
        return -self.p.leak_conductance * deviation

    def trial_plates(self, vinp, vinn, code):
        """Plate deviations from VCM at each trial of a known code, shape (bits, ..., 2), with no leakage."""
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, float), np.asarray(vinn, float))
        fixed = self.plate_base - vinp[..., None] * self.plate_per_input[0] - vinn[..., None] * self.plate_per_input[1]
        powers = 1 << np.arange(BITS)
        kept = np.zeros(vinp.shape, dtype=int)
        deviations = []
        for bit in reversed(range(BITS)):
            trial = kept | (1 << bit)
            bits = ((trial[..., None] & powers) > 0).astype(float)
            deviations.append(fixed + bits @ self.plate_per_bit)
            kept = np.where(np.asarray(code) & (1 << bit), trial, kept)
        return np.array(deviations)

    def hold_drift(self, vinp, vinn, code):
        """topp - topn that leakage adds from sampling to the end of the last trial of a known code."""
        charge = self.leak_current(self.trial_plates(vinp, vinn, code)).sum(axis=0) * PERIOD
        return -self.difference(charge @ self.inverse.T)

    def convert(self, vinp, vinn, previous=None, rng=None):
        """Codes for one conversion of each sampled pair (arrays of equal shape).

        previous holds the codes that the bottom plates were driven to at the end
        of the conversion before (the plates' memory); None for none.
        rng draws kT/C and comparator noise where they are switched on.
        """
        p = self.p
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, float), np.asarray(vinn, float))
        sample = self.sample_levels(vinp, vinn)

        plates0 = np.full(vinp.shape + (2,), p.vcm)
        if previous is not None and p.memory:
            kick = (sample - self.levels(previous)) @ self.transfer.T
            plates0 = plates0 + p.memory * kick
        if p.sampling_noise:
            kt = BOLTZMANN * (p.temperature + 273.15)
            charge = rng.standard_normal(plates0.shape) * np.sqrt(kt * np.array([p.total("p"), p.total("n")]))
            plates0 = plates0 + charge @ self.inverse.T

        code = np.zeros(vinp.shape, dtype=int)
        leaked = np.zeros(vinp.shape + (2,))
        fixed = plates0 + self.plate_base - vinp[..., None] * self.plate_per_input[0] \
            - vinn[..., None] * self.plate_per_input[1]
        leaking = bool(p.leak_conductance)
        powers = 1 << np.arange(BITS)

        def plates_at(trial_code):
            bits = ((trial_code[..., None] & powers) > 0).astype(float)
            return fixed + bits @ self.plate_per_bit + leaked @ self.inverse.T

        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            if leaking:
                # a trial's levels hold for a whole period, from its falling edge to the next,
                # and the comparator decides half way
                current = self.leak_current(plates_at(trial) - p.vcm)
                leaked = leaked + current * 0.5 * PERIOD
            seen = self.difference(plates_at(trial))
            if p.comparator_noise:
                seen = seen + p.noise * rng.standard_normal(seen.shape)
            code = np.where(seen > p.offset, trial, code)
            if leaking:
                leaked = leaked + current * 0.5 * PERIOD
        return code

    def convert_sequence(self, vinp, vinn, first_previous=None, rng=None):
        """Codes of a sequence of conversions (time is the last axis), each remembering the one before."""
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, float), np.asarray(vinn, float))
        codes = np.zeros(vinp.shape, dtype=int)
        previous = first_previous
        for index in range(vinp.shape[-1]):
            codes[..., index] = self.convert(vinp[..., index], vinn[..., index], previous, rng)
            previous = codes[..., index]
        return codes

    def sampled(self, signal_p, signal_n, moments):
        """Side voltages held at the sampling moments, each side delayed by its tracking network."""
        vinp = signal_p(moments)
        vinn = signal_n(moments)
        return signal_p(moments - self.track_delay(vinp)), signal_n(moments - self.track_delay(vinn))


def ideal_code(x):
    """Ideal offset-binary code for inputs x in LSB."""
    return np.clip(np.floor(np.asarray(x, float)) + CODES // 2, 0, CODES - 1).astype(int)
