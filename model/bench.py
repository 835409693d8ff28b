"""Model bench: fit the converter model at the corner, then print its figures beside every fitted parameter."""

import os
import sys
from pathlib import Path

import numpy as np

from giebel.measure import MeasurementError
from model import evaluate, measures
from model.converter import Converter
from model.fit import FitError, fit, kit_mismatch


def corner_fit(directory, workers=2):
    return fit(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
               float(os.environ["SIGNOFF_TEMP"]), float(os.environ.get("SIGNOFF_VREF", "0.9")), workers)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    try:
        fitted = corner_fit(directory)
        sigma_um, source = kit_mismatch()
        evaluate.save_parameters(directory / "parameters.json", fitted, sigma_um, source)

        nominal = fitted.parameters
        population = [nominal] + evaluate.draws(fitted, sigma_um)
        static = [evaluate.linearity(Converter(parameters)) for parameters in population]
        spectra = [evaluate.sndr(evaluate.dynamic(parameters)) for parameters in population]
        alone = evaluate.term_sndr(nominal)
        codes = evaluate.fixed_codes(Converter(nominal))
    except (FitError, MeasurementError, measures.FigureError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value:.6g}" for name, value in fitted.figures.items()]
    lines += [
        f"mismatch_sigma_pct = {100 * sigma_um / 1.8:.4g}",
        f"draws = {len(population) - 1}",
        f"dnl_nominal_lsb = {static[0][0]:.4f}",
        f"inl_nominal_lsb = {static[0][1]:.4f}",
        f"sndr_nominal_db = {spectra[0]:.3f}",
        f"dnl_lsb = {max(dnl for dnl, _ in static):.4f}",
        f"inl_lsb = {max(inl for _, inl in static):.4f}",
        f"sndr_db = {min(spectra):.3f}",
        f"noise_lsb2 = {evaluate.noise_power(min(spectra)):.4f}",
        f"tone_bin = {evaluate.tone_bin()}",
    ]
    lines += [f"sndr_{term}_alone_db = {value:.3f}" for term, value in alone.items()]
    lines += [f"code_{ideal} = {code}" for ideal, code in zip(evaluate.CODES_ORDER[1:], codes[1:])]
    lines.append(f"code_error_lsb = {int(np.max(np.abs(codes[1:] - np.array(evaluate.CODES_ORDER[1:]))))}")
    print("\n".join(lines))
    print(f"model: capacitor mismatch from {source}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
