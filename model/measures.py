"""Static and dynamic figures of a converter's codes."""

import numpy as np


class FigureError(ValueError):
    pass


def transitions(convert, codes=1024, low=-520.0, high=520.0, steps=34):
    """Input levels, in LSB, at which the code first reaches 1 .. codes-1.

    convert maps an array of inputs to codes and must be monotonic. The edges
    are found together by bisection, to (high - low) / 2^steps.
    """
    targets = np.arange(1, codes)
    below = np.full(targets.shape, low)
    above = np.full(targets.shape, high)
    if np.any(convert(below) >= targets) or np.any(convert(above) < targets):
        raise FigureError("the search range does not hold every code edge")
    for _ in range(steps):
        middle = (below + above) / 2
        reached = convert(middle) >= targets
        above = np.where(reached, middle, above)
        below = np.where(reached, below, middle)
    return (below + above) / 2


def linearity(edges):
    """(DNL, INL) in LSB from the code edges, against the line through the first and last edge.

    DNL has one entry a code from 1 to N-2, INL one an edge.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise FigureError("code edges must be a finite list of three or more")
    step = (edges[-1] - edges[0]) / (edges.size - 1)
    if step <= 0:
        raise FigureError("code edges do not rise")
    dnl = np.diff(edges) / step - 1
    inl = (edges - edges[0]) / step - np.arange(edges.size)
    return dnl, inl


def coherent_bin(samples, near, rate=1.0):
    """Odd bin nearest near * samples / rate, so a tone there is coherent in samples points of a power of 2."""
    if samples & (samples - 1):
        raise FigureError("coherent sampling here needs a power-of-2 record")
    target = int(round(near * samples / rate))
    candidates = [bin_ for bin_ in range(max(1, target - 4), min(samples // 2, target + 5)) if bin_ % 2]
    if not candidates:
        raise FigureError("no odd bin near the asked frequency")
    return min(candidates, key=lambda bin_: (abs(bin_ - target), bin_))


def sndr(codes, tone_bin):
    """SNDR in dB of a coherent record: the tone's bin against every other bin but DC, no window."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or codes.size < 16:
        raise FigureError("a record of 16 or more codes is needed")
    if not 0 < tone_bin < codes.size // 2:
        raise FigureError(f"tone bin {tone_bin} outside the record's first Nyquist zone")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[tone_bin]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise FigureError("the record holds no tone")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def spectrum_db(codes):
    """Power of each bin below Nyquist in dB against the largest, for plots."""
    codes = np.asarray(codes, float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum = np.maximum(spectrum, 1e-30)
    return 10 * np.log10(spectrum / spectrum.max())
