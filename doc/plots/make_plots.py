"""Writes the datasheet plots from finished runs.

tuning_curves_tt.png comes from the ring bench's sweep.csv (schematic, tt).
lock_transient_model.png comes from the behavioural loop in model/ (model, mode 2).
"""
import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))


def tuning_curves(sweep_csv, output):
    bands = defaultdict(list)
    with open(sweep_csv) as handle:
        for row in csv.DictReader(handle):
            bands[int(row["band"])].append((float(row["vctrl_v"]), float(row["ring_ghz"]) / 2))
    if len(bands) != 8:
        raise ValueError(f"{sweep_csv} holds {len(bands)} bands, expected 8")

    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    for band in sorted(bands):
        points = sorted(bands[band])
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"band {band}")
    axes.axhline(3.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("I/Q frequency (GHz)")
    axes.set_title("Tuning curves, tt, schematic (ring bench)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def lock_transient(output):
    import run

    result = run.run_loop(run.LoopParameters())
    control = np.loadtxt(result.folder / "control.txt")
    # the reference stops with the run, so the pump's last one-sided pulse is left off
    control = control[control[:, 0] <= result.cycle_times[-1]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    top.plot(result.cycle_times * 1e9, result.errors * 1e12, ".", markersize=3)
    top.axhspan(-50, 50, color="green", alpha=0.1)
    top.set_ylabel("phase error (ps)")
    top.set_title("250 ps phase step, mode 2, behavioural model")
    bottom.plot(control[:, 0] * 1e9, control[:, 1] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", default=str(ROOT / "build" / "dev" / "ring" / "tt" / "sweep.csv"))
    args = parser.parse_args()
    here = Path(__file__).resolve().parent
    tuning_curves(args.sweep, here / "tuning_curves_tt.png")
    lock_transient(here / "lock_transient_model.png")


if __name__ == "__main__":
    main()
