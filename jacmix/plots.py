"""PNG plots of the model's IF response and of the recorded sweeps."""

import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 100


def rows(path):
    with open(path, newline="", encoding="utf-8") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def finish(figure, axes, picture, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=DPI)
    plt.close(figure)


def model_response(table, picture, title):
    points = rows(table)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx([float(row["if_hz"]) / 1e9 for row in points], [float(row["model_gain_db"]) for row in points], label="model")
    axes.set_xlabel("IF (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    finish(figure, axes, picture, title)


def if_sweep(table, picture, title):
    points = [row for row in rows(table) if row["gain_db"]]
    figure, axes = plt.subplots(figsize=SIZE)
    for number, corner in enumerate(dict.fromkeys(row["corner"] for row in points)):
        for mode, style in (("wide", "-"), ("narrow", "--")):
            curve = sorted((float(row["if_ghz"]), float(row["gain_db"])) for row in points if row["corner"] == corner and row["mode"] == mode)
            if curve:
                axes.semilogx(*zip(*curve), style, color=f"C{number}", marker="o", markersize=3, label=f"{corner} {mode}")
    axes.set_xlabel("IF (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    finish(figure, axes, picture, title)


def compression_sweep(table, picture, title):
    points = [row for row in rows(table) if row["gain_db"]]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in dict.fromkeys(row["corner"] for row in points):
        curve = sorted((float(row["input_dbm"]), float(row["gain_db"])) for row in points if row["corner"] == corner)
        axes.plot(*zip(*curve), marker="o", markersize=3, label=corner)
    axes.set_xlabel("RF input (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    finish(figure, axes, picture, title)
