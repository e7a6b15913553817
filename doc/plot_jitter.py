"""Generates doc/jitter-sources.png from the figures a blocks bench run prints (its command.log)."""
import argparse
import pathlib
import re

import matplotlib  # only for this plot, so not in requirements.txt
import numpy as np

from model.jitter import BAND_HZ, RingNoise, lock_lowpass, reference_psd, ring_locked_psd

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
F_OUT = 4e9
FREF = 250e6
NEEDED = ("beta", "jitter_ring_white_s2hz", "jitter_ring_flicker_s2hz2", "jitter_ring_ps",
          "jitter_dither_ps", "jitter_reference_profile_ps")


def read(log):
    figures = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return figures


def dbc(psd_s2):
    """Timing noise (s^2/Hz) as the 4 GHz output's phase noise, dBc/Hz."""
    return 10 * np.log10(psd_s2 * (2 * np.pi * F_OUT) ** 2 / 2)


def plot(figures, title, out):
    ring = RingNoise(figures["jitter_ring_white_s2hz"], figures["jitter_ring_flicker_s2hz2"])
    beta = figures["beta"]
    f = np.geomspace(1e3, FREF / 2, 400)
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.axvspan(*BAND_HZ, color="0.93", zorder=0)
    axes.semilogx(f, dbc(ring.psd(f)), "--", color="0.5", linewidth=1, label="ring, free running")
    axes.semilogx(f, dbc(ring_locked_psd(ring, f, beta, FREF)), linewidth=1.5,
                  label=f"ring, locked: {figures['jitter_ring_ps']:.2f} ps")
    axes.semilogx(f, dbc(reference_psd(f, FREF) * lock_lowpass(f, beta, FREF)), linewidth=1.5,
                  label=f"stated reference, passed: {figures['jitter_reference_profile_ps']:.2f} ps")
    axes.plot([], [], " ", label=f"tracking dither (lines): {figures['jitter_dither_ps']:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at 4 GHz (dBc/Hz)")
    axes.set_ylim(-160, -40)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="a blocks bench run's command.log")
    parser.add_argument("--title", default="Jitter estimate by source (model, tt)")
    parser.add_argument("--out", default=str(HERE / "jitter-sources.png"))
    args = parser.parse_args()
    plot(read(args.log), args.title, args.out)


if __name__ == "__main__":
    main()
