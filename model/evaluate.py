"""The model's figures: code edges, DNL and INL, and SNDR of a coherent tone."""

import json
from dataclasses import fields, replace

import numpy as np

from giebel.measure import FIXED_CODES
from model import measures
from model.converter import CODES, PERIOD, Converter, Parameters
from model.fit import Array, Fit, coupling, mismatch_draws, unit_counts

FRAME_CYCLES = 14
RATE = 1 / (FRAME_CYCLES * PERIOD)
RECORD = 4096
TONE_DBFS = -1.0
TONE_PHASE = 0.3

# fixed seeds
MISMATCH_SEED = 7001      # capacitor draws of the nominal figures
NOISE_SEED = 7002         # kT/C and comparator noise of the spectra
DRAWS = 16

# conversion order of the codes bench: a first conversion at 1015, then the eight inputs
CODES_ORDER = (1015, *FIXED_CODES)

# one error term at a time on the extracted array, to show which costs most
TERMS = {
    "tracking": {"ron_side", "ron_top"},
    "memory": {"memory"},
    "leakage": {"leak_conductance"},
    "ktc": {"sampling_noise"},
    "comparator_noise": {"comparator_noise"},
}


def static(converter):
    """Converter with noise and memory off: a slow ramp leaves no step and no random term."""
    return converter.with_parameters(sampling_noise=False, comparator_noise=False, memory=0.0)


def edges(converter):
    quiet = static(converter)

    def convert(x):
        vinp, vinn = quiet.inputs(x)
        return quiet.convert(vinp, vinn)

    return measures.transitions(convert, CODES)


def linearity(converter):
    """Worst |DNL| and |INL| in LSB."""
    dnl, inl = measures.linearity(edges(converter))
    return float(np.abs(dnl).max()), float(np.abs(inl).max())


def tone_bin():
    return measures.coherent_bin(RECORD, 0.49 * RATE, RATE)


def tone_record(converter, seed=NOISE_SEED):
    """Codes of a -1 dBFS differential tone, each sample taken through the tracking network."""
    p = converter.p
    amplitude = 10 ** (TONE_DBFS / 20) * p.vref / 2
    frequency = tone_bin() * RATE / RECORD
    moments = np.arange(RECORD) / RATE

    def side(sign):
        return lambda t: p.input_cm + sign * amplitude * np.sin(2 * np.pi * frequency * t + TONE_PHASE)

    vinp, vinn = converter.sampled(side(1), side(-1), moments)
    rng = np.random.default_rng(seed)
    return converter.convert_sequence(vinp, vinn, rng=rng)


def sndr(converter, seed=NOISE_SEED):
    return measures.sndr(tone_record(converter, seed), tone_bin())


def noise_power(sndr_db):
    """Noise and distortion in LSB2 behind an SNDR figure of the -1 dBFS tone."""
    amplitude_lsb = 10 ** (TONE_DBFS / 20) * CODES / 2
    return amplitude_lsb ** 2 / 2 / 10 ** (sndr_db / 10)


def dynamic(parameters):
    """Converter with every error term on."""
    return Converter(replace(parameters, sampling_noise=True, comparator_noise=True))


def bare(parameters):
    """The same array with every other error term off."""
    return Converter(replace(parameters, offset=0.0, noise=0.0, ron_side=np.zeros_like(parameters.ron_side),
                             ron_top=0.0, memory=0.0, leak_conductance=0.0,
                             sampling_noise=False, comparator_noise=False))


def term_sndr(parameters):
    """SNDR in dB of the extracted array alone, and of the array with each error term alone."""
    base = bare(parameters)
    figures = {"array": sndr(base)}
    for term, names in TERMS.items():
        changes = {}
        for name in names:
            if name in ("sampling_noise", "comparator_noise"):
                changes[name] = True
                if name == "comparator_noise":
                    changes["noise"] = parameters.noise
            else:
                changes[name] = getattr(parameters, name)
        figures[term] = sndr(Converter(replace(base.p, **changes)))
    return figures


def fixed_codes(converter):
    """The model's codes for the codes bench's inputs, in its order, each remembering the one before."""
    x = np.array(CODES_ORDER) - 511.5
    vinp, vinn = converter.inputs(x)
    return converter.convert_sequence(vinp, vinn)


def drawn(fit, draw):
    matrix, mutual = coupling(fit.array, fit.unit, draw)
    matrix[:, -1] = fit.parameters.coupling[:, -1]
    return replace(fit.parameters, coupling=matrix, mutual=mutual)


def draws(fit, sigma_um, count=DRAWS, seed=MISMATCH_SEED):
    return [drawn(fit, draw) for draw in mismatch_draws(fit.array, sigma_um, count, seed)]


# PARAMETER FILES
def save_parameters(path, fit, sigma_um, source):
    record = {name.name: getattr(fit.parameters, name.name) for name in fields(Parameters)}
    record = {name: (value.tolist() if isinstance(value, np.ndarray) else value) for name, value in record.items()}
    counts = {f"{side}{line}": count for (side, line), count in unit_counts(fit.array).items()}
    payload = {
        "parameters": record,
        "unit": fit.unit,
        "units": counts,
        "wiring": [[first, second, value] for (first, second), value in fit.array.wiring.items()],
        "mismatch_sigma_um": sigma_um,
        "mismatch_source": source,
        "figures": fit.figures,
    }
    path.write_text(json.dumps(payload, indent=1))


def load_parameters(path):
    payload = json.loads(path.read_text())
    record = payload["parameters"]
    for name in ("coupling", "ron_levels", "ron_side"):
        record[name] = np.array(record[name])
    parameters = Parameters(**record)
    units = {}
    for key, count in payload["units"].items():
        side, line = key[0], key[1:]
        units[(f"top{side}", f"b{side}{line}")] = count
    wiring = {(first, second): value for first, second, value in payload["wiring"]}
    fit = Fit(parameters, Array(units, wiring), payload["unit"], payload["figures"])
    return fit, payload["mismatch_sigma_um"], payload["mismatch_source"]
