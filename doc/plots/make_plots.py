"""Writes the datasheet plots from finished runs.

tuning_curves_tt.png comes from the ring bench's sweep.csv (schematic, tt).
lock_transient_tt.png comes from the settle bench's run folder at tt (transistor PFD, pump and
filter with the oscillator and dividers fitted at tt).
phase_noise_tt.png comes from the model bench's phase_noise.csv at tt (noise budget estimate
from simulated sensitivities and device noise, shaped by the loop fitted at tt).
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


def lock_transient(run_folder, output):
    edges = np.loadtxt(run_folder / "settle_edges.csv", delimiter=",", skiprows=1, ndmin=2)
    wave = np.loadtxt(run_folder / "settle_wave.txt", ndmin=2)
    if edges.shape[0] < 10 or wave.shape[1] < 8:
        raise ValueError(f"{run_folder} does not hold a finished settling run")
    # the reference stops with the run, so the pump's last one-sided pulse is left off
    wave = wave[wave[:, 0] <= edges[-1, 0]]
    keep = slice(None, None, max(1, wave.shape[0] // 4000))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    top.plot(edges[:, 0] * 1e9, edges[:, 1] * 1e12, ".", markersize=3)
    top.axhspan(-50, 50, color="green", alpha=0.1)
    top.set_ylabel("phase error (ps)")
    top.set_title("250 ps phase step, mode 2, tt, settling run")
    bottom.plot(wave[keep, 0] * 1e9, wave[keep, 5] * 1e3, label="vctrl")
    bottom.plot(wave[keep, 0] * 1e9, wave[keep, 7] * 1e3, label="C1")
    bottom.set_ylabel("voltage (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=7)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def phase_noise(run_folder, output):
    with open(run_folder / "phase_noise.csv") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 10:
        raise ValueError(f"{run_folder} does not hold a finished model run")
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    labels = {"ring": "ring output nodes", "bias": "ring bias (vbp, vbn, gates)", "pump": "pump", "r2": "R2",
              "reference": "reference (assumed)"}
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    for key, label in labels.items():
        axes.semilogx(frequency, [float(row[f"{key}_dbc_hz"]) for row in rows], label=label)
    axes.semilogx(frequency, [float(row["total_dbc_hz"]) for row in rows], color="black", linewidth=1.5, label="total")
    axes.semilogx(frequency, [float(row["ring_open_dbc_hz"]) for row in rows], color="grey", linestyle="--",
                  linewidth=0.8, label="output nodes, open loop")
    axes.semilogx(frequency, [float(row["bias_open_dbc_hz"]) for row in rows], color="grey", linestyle=":",
                  linewidth=0.8, label="bias, open loop")
    axes.set_xlabel("offset from 3.0 GHz (Hz)")
    axes.set_ylabel("L(f) at I (dBc/Hz)")
    axes.set_ylim(bottom=-190)
    axes.set_title("Phase noise at I by source, tt, model bench (estimate)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", default=str(ROOT / "build" / "dev" / "ring" / "tt" / "sweep.csv"))
    parser.add_argument("--settle", default=str(ROOT / "build" / "dev" / "settle" / "tt"))
    parser.add_argument("--model", default=str(ROOT / "build" / "dev" / "model" / "tt"))
    parser.add_argument("--only", choices=["tuning", "lock", "noise"], default=None)
    args = parser.parse_args()
    here = Path(__file__).resolve().parent
    if args.only in (None, "tuning"):
        tuning_curves(args.sweep, here / "tuning_curves_tt.png")
    if args.only in (None, "lock"):
        lock_transient(Path(args.settle), here / "lock_transient_tt.png")
    if args.only in (None, "noise"):
        phase_noise(Path(args.model), here / "phase_noise_tt.png")


if __name__ == "__main__":
    main()
