"""PNG plots of the model's IF response and of the recorded sweeps.

    python3 -m jacmix.plots if-sweep results/sweep_if.csv doc/sweep_if.png
    python3 -m jacmix.plots compression results/p1db_full.csv doc/p1db_full.png

redraw a sweep's plot from its table without simulating; make sweep-if and make p1db-full draw the
same plots after their runs.
"""

import csv
import io
import re
import sys
from pathlib import Path

from .sweeps import SweepError, input_p1db

SIZE = (7.4, 3.6)
DPI = 90
IF_EDGE_GHZ = 4.0

# each corner of the compression plot gets its own line and marker, each drawn narrower and on top
# of the one before, because tt and ss_cold lie within 0.1 dB of each other up to -12 dBm
STYLES = [("-", "o", False), ("--", "s", True), ("-.", "^", True), (":", "D", False), ((0, (6, 2, 1, 2, 1, 2)), "v", True)]


class PlotError(ValueError):
    pass


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib does not import; install it with python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read(path):
    """(comment lines without their '# ', rows) of a table."""
    if not Path(path).is_file():
        raise PlotError(f"{path} does not exist")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    return comments, list(csv.DictReader(line for line in lines if not line.startswith("#")))


def rows(path):
    return read(path)[1]


def numbers(path, data, *fields):
    """The rows that have a gain, with the fields given as floats; a field that is no number fails."""
    found = []
    for row in data:
        if not row.get("gain_db"):
            continue
        try:
            found.append({**row, **{field: float(row[field]) for field in fields}})
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: cannot read {', '.join(fields)} of the row {row}") from None
    if not found:
        raise PlotError(f"{path} has no gain to plot")
    return found


def run_name(path, comments):
    """The caption that names the table and the run that made it, from the table's first comment."""
    match = re.search(r"\((signoff [^)]+)\)\s*$", comments[0]) if comments else None
    if not match:
        raise PlotError(f"{path} names no signoff run in its first comment line")
    return f"from {Path(path).parent.name}/{Path(path).name} ({match[1]})"


def netlists(data):
    return " and ".join(sorted({row["source"] for row in data}))


def if_series(path, data):
    """(label, colour, line, marker, filled, points) of each corner and mode of an IF sweep."""
    points = numbers(path, data, "if_ghz", "gain_db")
    series = []
    for number, corner in enumerate(dict.fromkeys(row["corner"] for row in points)):
        for mode, line, marker, filled in (("wide", "-", "o", True), ("narrow", "--", "s", False)):
            curve = [(row["if_ghz"], row["gain_db"]) for row in points if row["corner"] == corner and row["mode"] == mode]
            if curve:
                series.append((f"{corner} {mode}", f"C{number}", line, marker, filled, sorted(curve)))
    return series


def compression_series(path, data):
    """The series of each corner and its input 1 dB compression point as (input dBm, gain) or None."""
    points = numbers(path, data, "input_dbm", "gain_db")
    series, marks = [], []
    for number, corner in enumerate(dict.fromkeys(row["corner"] for row in points)):
        curve = sorted((row["input_dbm"], row["gain_db"]) for row in points if row["corner"] == corner)
        try:
            point = input_p1db(curve)
        except SweepError as error:
            raise PlotError(f"{path}: {corner}: {error}") from None
        line, marker, filled = STYLES[number % len(STYLES)]
        if point is None:
            label = f"{corner}, no 1 dB compression up to {curve[-1][0]:g} dBm"
        else:
            label = f"{corner}, input P1dB {point:.1f} dBm"
            # the small-signal gain is the -30 dBm point, so the gain at the point is 1 dB below it
            marks.append((point, curve[0][1] - 1.0, f"C{number}"))
        series.append((label, f"C{number}", line, marker, filled, curve))
    return series, marks


def render(picture, title, xlabel, series, logarithmic=False, lines=(), marks=(), extra=None, caption=None):
    """Draw one plot of conversion gain: the series, vertical lines as (x, label), compression
    points as (x, y, colour), one extra point as (x, y, label), and a caption under the axes."""
    plt = pyplot()
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    plot = axes.semilogx if logarithmic else axes.plot
    layered = not logarithmic and len(series) > 1
    for number, (label, colour, line, marker, filled, points) in enumerate(series):
        width, size = (3.0 - 0.45 * number, 9.5 - 1.3 * number) if layered else (1.5, 5)
        plot(*zip(*points), linestyle=line, color=colour, linewidth=width, marker=marker if len(points) < 30 else None,
             markersize=size, markerfacecolor=colour if filled else "white", label=label, zorder=2 + number)
    for x, label in lines:
        axes.axvline(x, color="0.35", linestyle=":", linewidth=1.2, label=label)
    for x, y, colour in marks:
        axes.plot([x], [y], linestyle="none", marker="X", markersize=11, color=colour, markeredgecolor="black",
                  markeredgewidth=0.7, zorder=10)
    if marks:
        axes.plot([], [], linestyle="none", marker="X", markersize=8, color="0.6", markeredgecolor="black",
                  markeredgewidth=0.6, label="input 1 dB compression point")
    if extra:
        x, y, label = extra
        axes.plot([x], [y], linestyle="none", marker="D", markersize=7, color="C3", markeredgecolor="black", zorder=10, label=label)
    if logarithmic:
        ticks = sorted({x for *_, points in series for x, _ in points} | {x for x, _ in lines})
        if len(ticks) <= 12:
            axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
            axes.minorticks_off()
        # room beyond the last point, so a line at the range's edge stands clear of the frame
        axes.set_xlim(ticks[0] / 1.4, ticks[-1] * 1.4)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    handles = axes.get_legend_handles_labels()[0]
    if any(isinstance(handle, Line2D) for handle in handles):
        # beside the axes, so the legend never covers a point
        axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0.0)
    if caption:
        figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", ha="left", va="bottom")
        figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    save(figure, picture)
    plt.close(figure)


def save(figure, picture):
    """A PNG of few colours, to keep the committed plots small."""
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=48, method=Image.Quantize.MEDIANCUT).save(picture, optimize=True)


def model_response(table, picture, title, transistors=None):
    """The model's IF response, and the whole mixer's transient as (IF in GHz, gain, label)."""
    points = [(float(row["if_hz"]) / 1e9, float(row["model_gain_db"])) for row in rows(table)]
    render(picture, title, "IF (GHz)", [("model", "C0", "-", None, True, points)], logarithmic=True, extra=transistors)


def if_sweep(table, picture):
    comments, data = read(table)
    series = if_series(table, data)
    render(picture, f"conversion gain against IF (transistors, {netlists(numbers(table, data, 'gain_db'))})", "IF (GHz)",
           series, logarithmic=True, lines=[(IF_EDGE_GHZ, f"{IF_EDGE_GHZ:g} GHz, top of the IF range")],
           caption=run_name(table, comments))


def compression_sweep(table, picture):
    comments, data = read(table)
    series, marks = compression_series(table, data)
    render(picture, f"conversion gain against RF input at 0.5 GHz IF (transistors, {netlists(numbers(table, data, 'gain_db'))})",
           "RF input (dBm)", series, marks=marks, caption=run_name(table, comments))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = {"if-sweep": if_sweep, "compression": compression_sweep}
    if len(argv) != 3 or argv[0] not in kinds:
        raise SystemExit("usage: python3 -m jacmix.plots {if-sweep|compression} CSV PNG")
    kind, table, picture = argv
    try:
        kinds[kind](table, picture)
    except PlotError as error:
        raise SystemExit(f"jacmix.plots: {error}")
    print(f"wrote {picture} from {table}")


if __name__ == "__main__":
    main()
