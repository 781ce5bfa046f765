"""Writes doc/sample_spectrum.png from the held record of a `sample` run.

    python3 doc/plot_spectrum.py build/signoff/fantail/spec/sample/tt/held.txt "sample, tt, schematic"
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from fantail.measure import tone_metrics

SAMPLE_RATE = 10e6


def main(path, label, output="doc/sample_spectrum.png"):
    held = np.loadtxt(path)
    metrics = tone_metrics(held)
    spectrum = np.abs(np.fft.rfft(held - held.mean())) ** 2
    spectrum[0] = 0.0
    level = 10 * np.log10(np.maximum(spectrum, spectrum.max() * 1e-15) / spectrum.max())
    frequency = np.arange(level.size) * SAMPLE_RATE / held.size

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency / 1e6, level, bottom=-140, basefmt=" ", markerfmt=" ")
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"{held.size} held samples, {label}: SFDR {metrics['sfdr_db']:.1f} dB, "
                   f"SNDR {metrics['sndr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
