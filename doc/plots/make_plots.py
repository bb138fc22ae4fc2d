#!/usr/bin/env python3
"""Plots for the documents: board loss and the far-rank eye of a lane run.

Usage: make_plots.py LANE_RUN_FOLDER   (the lane's run folder, with waves.txt and sent.txt)
Writes channel_loss.png and far_eye.png beside this script.
"""
import pathlib
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent


def table(path):
    with open(path) as stream:
        names = stream.readline().split()
    return names, np.loadtxt(path, skiprows=1, ndmin=2)


def record(path):
    values = {}
    for line in open(path):
        line = line.split("#")[0].strip()
        if "=" in line:
            key, value = line.split("=", 1)
            values[key.strip()] = value.split()
    return values


def channel_loss():
    with tempfile.TemporaryDirectory() as folder:
        deck = (ROOT / "benches/design/channel.sp").read_text().replace("../../channel/", str(ROOT / "channel") + "/")
        (pathlib.Path(folder) / "loss.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "loss.sp"], cwd=folder, check=True, capture_output=True)
        names, data = table(pathlib.Path(folder) / "channel_loss.txt")
    frequency = data[:, 0] / 1e9
    shown = frequency <= 3
    frequency = frequency[shown]
    data = data[shown]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(frequency, data[:, names.index("near")], label="rank 0 (near)")
    axis.plot(frequency, data[:, names.index("far")], label="rank 1 (far)")
    axis.axvline(0.8, color="gray", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("loss to the controller pad (dB)")
    axis.set_title("Board with every termination, against DC")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(HERE / "channel_loss.png")


def far_eye(run):
    names, data = table(run / "waves.txt")
    sent = record(run / "sent.txt")
    time = data[:, 0]
    diff = data[:, names.index("ctle_p")] - data[:, names.index("ctle_n")]
    strobe = data[:, names.index("dqs_rx")]
    ui = float(sent["tck_ps"][0]) * 1e-12 / 2
    bursts = int(sent["bursts"][0])
    far = max(int(sent[f"burst{i}_rank"][0]) for i in range(bursts))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for i in range(bursts):
        if int(sent[f"burst{i}_rank"][0]) != far:
            continue
        edge0 = float(sent[f"burst{i}_edge0_ps"][0]) * 1e-12
        # data edge 0 at the gate input, then the bit grid from the slicer-input crossings
        rising = np.where((strobe[:-1] < 0.6) & (strobe[1:] >= 0.6) & (time[:-1] > edge0 - 0.5e-9))[0]
        start = time[rising[1]]
        crossings = time[np.where(np.diff(np.sign(diff)) != 0)[0]]
        inside = crossings[(crossings > start + 0.5 * ui) & (crossings < start + 15.5 * ui)]
        phase = np.angle(np.mean(np.exp(2j * np.pi * (inside - start) / ui))) / (2 * np.pi) * ui
        grid = start + phase
        for bit in range(16):
            span = (time >= grid + (bit - 0.5) * ui) & (time <= grid + (bit + 1.5) * ui)
            axis.plot((time[span] - grid - bit * ui) / ui, diff[span] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axis.set_xlim(-0.5, 1.5)
    axis.set_xlabel("time from the bit boundary (UI)")
    axis.set_ylabel("slicer input, differential (mV)")
    axis.set_title("Far-rank bits at the slicer input, lane at tt")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "far_eye.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    channel_loss()
    far_eye(pathlib.Path(sys.argv[1]))
