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


def draw(picture, title, xlabel, series, logarithmic):
    """One plot of conversion gain, series being (label, colour, style, points) with points (x, gain)."""
    figure, axes = plt.subplots(figsize=SIZE)
    plot = axes.semilogx if logarithmic else axes.plot
    for label, colour, style, points in series:
        plot(*zip(*sorted(points)), style, color=colour, marker="o" if len(points) < 30 else None, markersize=3, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("conversion gain (dB)")
    finish(figure, axes, picture, title)


def model_response(table, picture, title):
    points = [(float(row["if_hz"]) / 1e9, float(row["model_gain_db"])) for row in rows(table)]
    draw(picture, title, "IF (GHz)", [("model", "C0", "-", points)], True)


def if_sweep(table, picture, title):
    points = [row for row in rows(table) if row["gain_db"]]
    series = []
    for number, corner in enumerate(dict.fromkeys(row["corner"] for row in points)):
        for mode, style in (("wide", "-"), ("narrow", "--")):
            curve = [(float(row["if_ghz"]), float(row["gain_db"])) for row in points if row["corner"] == corner and row["mode"] == mode]
            if curve:
                series.append((f"{corner} {mode}", f"C{number}", style, curve))
    draw(picture, title, "IF (GHz)", series, True)


def compression_sweep(table, picture, title):
    points = [row for row in rows(table) if row["gain_db"]]
    series = [(corner, f"C{number}", "-", [(float(row["input_dbm"]), float(row["gain_db"])) for row in points if row["corner"] == corner])
              for number, corner in enumerate(dict.fromkeys(row["corner"] for row in points))]
    draw(picture, title, "RF input (dBm)", series, False)
