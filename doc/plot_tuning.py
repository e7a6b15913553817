"""Generates doc/tuning-curves.png from the table a tuning bench run leaves in its folder."""
import argparse
import csv
import pathlib

import matplotlib  # only for this plot, so not in requirements.txt

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def read(folder):
    rows = list(csv.DictReader(open(folder / "tuning_points.csv")))
    if not rows:
        raise SystemExit(f"{folder}: the tuning table is empty")
    return rows


def plot(rows, title, out):
    temp = min(float(row["temp_c"]) for row in rows if row["deck"] == "core")
    core = [row for row in rows if row["deck"] == "core" and float(row["temp_c"]) == temp]
    bands = {}
    for row in core:
        bands.setdefault(int(row["band"]), []).append((int(row["fine"]), float(row["freq_ghz"])))

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    left.axhspan(3.0, 4.0, color="0.9", zorder=0)
    for band, points in sorted(bands.items()):
        points.sort()
        codes, ghz = zip(*points)
        left.plot(codes, ghz, "o-" if len(points) > 1 else "o", markersize=3, linewidth=1)
        left.annotate(str(band), (codes[0], ghz[0]), textcoords="offset points", xytext=(-12, -3), fontsize=7)
    left.set_xlabel("fine code")
    left.set_ylabel("free-running frequency (GHz)")
    left.set_title("Bands run on the core", fontsize=9)

    ring = sorted((int(row["fine"]), float(row["period_ps"])) for row in rows if row["deck"] == "ring")
    if ring:
        codes, period = zip(*ring)
        lsb = (period[-1] - period[0]) / (codes[-1] - codes[0])
        carries = [(k, (dict(ring)[2**k] - dict(ring)[2**k - 1]) / lsb) for k in range(11)]
        colours = ["C3" if v <= 0 else "C0" for _, v in carries]
        right.bar([k for k, _ in carries], [v for _, v in carries], color=colours)
        right.axhline(1.0, color="0.4", linewidth=0.8, linestyle="--")
        right.set_xlabel("carry into fine bit")
        right.set_ylabel("step (LSB, +1 ideal)")
        right.set_title("Fine carries, ring deck", fontsize=9)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the tuning bench's run folder (its $SIGNOFF_DIR)")
    parser.add_argument("--title", default="Tuning curves (schematic)")
    parser.add_argument("--out", type=pathlib.Path, default=HERE / "tuning-curves.png")
    args = parser.parse_args()
    plot(read(args.folder), args.title, args.out)


if __name__ == "__main__":
    main()
