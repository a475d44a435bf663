#!/usr/bin/env python3
"""Model plots

Generates doc/model_spectrum.png (output spectrum with DWA on and with DWA off, each at
its worst draw, in-band tone) and doc/model_sfdr_frequency.png (worst in-band SFDR over the
mismatch draws against input frequency around fs/3, DWA on and off) from a
parameter set given as a JSON file. Needs matplotlib, which CI does not install.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import mikshape_model as model  # noqa: E402

FIGURE_SIZE = (8, 5)
DPI = 100


def full_scale_power(length):
    return 512.0**2 * length**2 / 2


def convert_both(params, draw, signal_bin, seed):
    """Codes with DWA on and off, every error present, the same noise in both."""
    vin = model.tone(params, signal_bin)
    return [model.convert(vin, params, draw, dwa_en=enable, rng=np.random.default_rng([seed, 2]))["dout"]
            for enable in (True, False)]


def plot_spectrum(params, draws, seed, path, label):
    print("finding the worst draw of the in-band tone, DWA on and off")
    band = model.band_bins()
    full = model.draw_mismatch(params, np.random.default_rng(seed), count=draws)
    on, off = convert_both(params, full, model.INBAND_BIN, seed)
    worst_on = int(model.sfdr_db(on, model.INBAND_BIN, band).argmin())
    worst_off = int(model.sfdr_db(off, model.INBAND_BIN, band).argmin())

    length = model.FFT_LENGTH
    frequency = np.arange(length // 2 + 1) / length
    figure, panels = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)
    cases = ((panels[0], on[worst_on], f"DWA on, draw {worst_on}", "tab:blue"),
             (panels[1], off[worst_off], f"DWA off, draw {worst_off}", "tab:gray"))
    for axes, codes, name, colour in cases:
        power = model.power_spectrum(codes) / full_scale_power(length)
        sfdr = model.sfdr_db(codes, model.INBAND_BIN, band)
        axes.plot(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-20)), lw=0.5, color=colour,
                  label=f"{name}, in-band SFDR {sfdr:.1f} dB")
        axes.axvspan(band[0] / length, band[-1] / length, color="tab:orange", alpha=0.15)
        axes.set_ylim(-130, 5)
        axes.set_ylabel("power (dBFS)")
        axes.legend(loc="lower right", fontsize=8)
        axes.grid(alpha=0.3)
    panels[1].set_xlim(0, 0.5)
    panels[1].set_xlabel("frequency / fs (band fs/3 ± fs/32 shaded)")
    panels[0].set_title(f"Model, worst in-band SFDR of {draws} draws with DWA on and with DWA off, tone at bin "
                        f"{model.INBAND_BIN} of {length}" + (f"\n{label}" if label else ""), fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_sfdr_frequency(params, draws, seed, points, path, label):
    band = model.band_bins()
    odd = band[band % 2 == 1]
    signal_bins = np.unique(odd[np.round(np.linspace(0, len(odd) - 1, points)).astype(int)])
    full = model.draw_mismatch(params, np.random.default_rng(seed), count=draws)
    worst_on, worst_off = [], []
    for signal_bin in signal_bins:
        on, off = convert_both(params, full, int(signal_bin), seed)
        worst_on.append(model.sfdr_db(on, int(signal_bin), band).min())
        worst_off.append(model.sfdr_db(off, int(signal_bin), band).min())
        print(f"bin {signal_bin}: worst in-band SFDR {worst_on[-1]:.1f} dB DWA on, {worst_off[-1]:.1f} dB DWA off",
              flush=True)

    length = model.FFT_LENGTH
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.plot(signal_bins / length, worst_on, "o-", ms=3, color="tab:blue", label="DWA on")
    axes.plot(signal_bins / length, worst_off, "s--", ms=3, color="tab:gray", label="DWA off")
    axes.axvline(1 / 3, color="tab:orange", lw=0.8)
    axes.set_xlabel("input frequency / fs")
    axes.set_ylabel(f"worst in-band SFDR of {draws} draws (dB)")
    axes.set_title("Model, every error present, band fs/3 ± fs/32" + (f"\n{label}" if label else ""), fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="JSON file of model parameters")
    parser.add_argument("--out", default="doc", help="folder for the two PNGs")
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--points", type=int, default=21, help="input frequencies across the band")
    parser.add_argument("--label", default="", help="where the parameters come from, added to the titles")
    arguments = parser.parse_args()

    params = model.Parameters.load(arguments.parameters)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_spectrum(params, arguments.draws, arguments.seed, out / "model_spectrum.png", arguments.label)
    plot_sfdr_frequency(params, arguments.draws, arguments.seed, arguments.points, out / "model_sfdr_frequency.png",
                        arguments.label)


if __name__ == "__main__":
    main()
