import io

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100


def save(figure, path):
    # A palette of 64 colours keeps a plot of a thousand codes under 60 kB, and no metadata
    # is written, so a rerun on the same figures gives the same file.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def linearity(path, nominal, drawn, title):
    """DNL and INL against code: the nominal array as a line, the band of the draws behind it."""
    dnl, inl = nominal
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for axis, values, others, label in ((top, dnl, [pair[0] for pair in drawn], "DNL"),
                                        (bottom, inl, [pair[1] for pair in drawn], "INL")):
        codes = np.arange(1, len(values) + 1)   # DNL of codes 1 to 1022, INL at edges 1 to 1023
        stack = np.array(others)
        # The edges are drawn as lines too, because a one-code spike of DNL fills less than a pixel.
        axis.fill_between(codes, stack.min(axis=0), stack.max(axis=0), color="0.65", linewidth=0,
                          label=f"{len(others)} mismatch draws, range")
        axis.plot(codes, stack.min(axis=0), color="0.55", linewidth=0.4)
        axis.plot(codes, stack.max(axis=0), color="0.55", linewidth=0.4)
        axis.plot(codes, values, color="tab:blue", linewidth=0.6, label="nominal extracted array")
        axis.set_ylabel(f"{label} (LSB)")
        axis.grid(True, linewidth=0.3)
    top.legend(loc="lower left", fontsize=7, framealpha=0.9)
    top.set_title(title, fontsize=9)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, len(dnl) + 2)
    figure.tight_layout()
    save(figure, path)


def spectrum(path, levels, rate, tone_bin, title):
    """Bins below Nyquist in dBFS against frequency in kHz, the tone marked."""
    frequency = np.arange(len(levels)) * rate / (2 * (len(levels) - 1)) / 1e3
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], levels[1:], color="tab:blue", linewidth=0.5)
    axis.plot(frequency[tone_bin], levels[tone_bin], "o", color="tab:red", markersize=3)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_xlim(0, frequency[-1])
    axis.set_ylim(-140, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    save(figure, path)
