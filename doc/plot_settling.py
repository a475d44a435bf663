#!/usr/bin/env python3
"""Residue settling plot

Generates doc/residue_settling.png: the amplifier's differential output through the three
amplify phases of the amp_settle bench at one corner (tt unless given), on the schematic
blocks with the extracted array. It runs the bench through signoff sim, then reruns its
deck with the output written out. Needs matplotlib, which CI does not install.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import measure  # noqa: E402

PNG = ROOT / "doc" / "residue_settling.png"


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    out = ROOT / "build" / "plots" / f"settle_{corner}"

    # Run the bench, then its deck again with the waveform written out
    print(f"plot_settling: amp_settle at {corner}", flush=True)
    subprocess.run(["signoff", "sim", "signoff/mikshape.toml", "amp_settle", "--corner", corner, "--out", str(out)],
                   cwd=ROOT, check=True)
    run = out / "spec" / "amp_settle" / corner
    deck = (run / "run.sp").read_text()
    if ".endc" not in deck:
        raise SystemExit("plot_settling: the bench deck has no control section")
    deck = deck.replace(".endc", "set wr_singlescale\nset wr_vecnames\nwrdata settle.txt vod vid\n.endc", 1)
    (run / "plot.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, check=True, stdout=subprocess.DEVNULL)
    waves = measure.read_wrdata(run / "settle.txt")

    # Plot each amplify phase against its 100 ns window
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    time = waves["time"]
    for start, label in ((290e-9, "+0.6 V residue"), (490e-9, "-0.6 V residue"), (690e-9, "+0.06 V residue")):
        window = (time >= start - 5e-9) & (time <= start + 105e-9)
        axis.plot((time[window] - start) * 1e9, waves["vod"][window], label=label)
    axis.axvline(100, color="grey", linestyle="--", linewidth=0.8)
    axis.text(101, 0, "stage-2 sampling", rotation=90, va="center", fontsize=8, color="grey")
    axis.set_xlabel("time from the start of amplify (ns)")
    axis.set_ylabel("differential residue (V)")
    axis.set_title(f"Residue amplifier settling, amp_settle at {corner} (schematic blocks, extracted array)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(PNG)
    print(f"plot_settling: wrote {PNG}")


if __name__ == "__main__":
    main()
