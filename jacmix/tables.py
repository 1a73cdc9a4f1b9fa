"""The make typ table and the README's results table, from signoff's figures."""

import csv
import json
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYP = ROOT / "build" / "signoff" / "mixer.sim.conv" / "spec" / "values.csv"
TYP_LOG = ROOT / "build" / "typ.log"
RUN = ROOT / "build" / "signoff" / "mixer"
README = ROOT / "README.md"
RECORD = ROOT / "results" / "signoff_mixer.csv"
BEGIN = "<!-- results: written by python3 -m jacmix.tables readme from results/signoff_mixer.csv, the record of the run below -->"
END = "<!-- end of results -->"
# what the conversion-gain rows divide by what, said once where the README and the datasheet introduce the rows
GAIN_DEFINITION = ("Conversion gain is the differential IF voltage at IFP/IFN over the differential RF voltage at"
                   " RFP/RFN, a voltage gain and not a power gain.")
JUDGED_IF = "0.5g"


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"{path} does not exist: run signoff first")
    with open(path, newline="", encoding="utf-8") as handle:
        return list(csv.DictReader(handle))


TYP_NOTE = """\
note: signoff sim holds each run below to every row of the conv bench, narrow mode and IFs other than
0.5 GHz included, so its "row ..." lines are no verdict of make typ. make typ judges only the wide-mode
run at 0.5 GHz IF, against conversion_gain_typ; its table and verdict follow the sim's lines.
"""


def typ(fifs, log=TYP_LOG):
    """The make typ table of conversion gain, and the verdict on the one run that a row judges.

    conversion_gain_typ holds wide mode at 0.5 GHz IF, so the narrow-mode runs and the other IF
    points are shown and not judged. A run that gave no figure fails, whatever its cause. The
    table is printed and appended to the log.
    """
    if not TYP.is_file():
        raise SystemExit(f"make typ: the sim wrote no figures ({TYP}); see {log}")
    gains = {}
    for row in read_values(TYP):
        if row["row"] != "conversion_gain_typ":
            continue
        settings = dict(part.split("=") for part in row["where"].split()[1:])
        if not {"wide", "fif"} <= set(settings):
            raise SystemExit(f"{TYP} is not from make typ: it has no wide and fif settings")
        mode = "wide" if float(settings["wide"]) else "narrow"
        gains[(mode, settings["fif"])] = float(row["value"])
    missing = [f"{mode} mode at {fif}" for mode in ("wide", "narrow") for fif in fifs if (mode, fif) not in gains]
    if missing:
        # the sim's line for a run that failed names the run and says why, with no figures
        lines = log.read_text(encoding="utf-8").splitlines() if log.is_file() else []
        failures = [line for line in lines if line.startswith("conv ") and "gain_db=" not in line]
        raise SystemExit("\n".join([f"make typ: no conversion gain from {', '.join(missing)}; see {log}"] + failures))

    spec = next(spec for spec in rows_of_limits() if spec["name"] == "conversion_gain_typ")
    judged = ("wide", JUDGED_IF)
    if judged not in gains:
        raise SystemExit(f"make typ: the row {spec['name']} holds wide mode at 0.5 GHz IF, which this table lacks")
    gain = gains[judged]
    met = gain >= spec["min"]
    others = len(gains) - 1
    lines = [
        "conversion gain at tt, schematic, LO 24 GHz at 0 dBm, RF at -30 dBm",
        "IF (GHz)  " + "".join(f"{fif.rstrip('g'):>10}" for fif in fifs),
        *[f"{mode:<10}" + "".join(f"{gains[(mode, fif)]:>7.2f} dB" for fif in fifs) for mode in ("wide", "narrow")],
        f"{spec['name']}: {'met' if met else 'MISSED'}, {gain:.2f} dB in wide mode at 0.5 GHz IF against at least "
        f"{spec['min']:g} dB",
        f"not judged: the other {others} figure{'s' if others != 1 else ''}, shown for reference, since no row holds "
        "the conversion gain in narrow mode or at another IF",
    ]
    print("\n".join(lines))
    if log.is_file():
        with open(log, "a", encoding="utf-8") as handle:
            handle.write("\nmake typ\n" + "\n".join(lines) + "\n")
    if not met:
        raise SystemExit(1)


def rows_of_limits():
    with open(ROOT / "signoff" / "mixer.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)["spec"]
    with open(ROOT / "signoff" / "mixer.toml", "rb") as handle:
        own = tomllib.load(handle).get("spec", [])
    return locked + own


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


EXTRACTED = "* core, extracted"


def simulated(cells, otherwise="schematic"):
    """What a run simulated, read from the cells that signoff gave its bench: the core extracted, or
    otherwise. signoff names a run that mixes an extracted core with schematic blocks "schematic",
    so the cells decide."""
    return "core extracted" if EXTRACTED in Path(cells).read_text(encoding="utf-8") else otherwise


def source(spec, where, netlist):
    """What the run simulated for one figure: the core extracted, or else the netlist that signoff
    names."""
    bench = spec["figure"].split(".")[0]
    cells = RUN / "spec" / bench / where.replace(" ", "_") / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"{cells} does not exist: the run's folder is not complete")
    core = simulated(cells, netlist)
    return f"model against {core}" if bench == "model" else core


def summaries(report, values):
    """Each row of the limits with its status in the run and, where it has figures, the worst
    figure's row of values, the least and greatest figures and the worst figure's source."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    rows = []
    for spec in rows_of_limits():
        item = items.get(spec["name"], {})
        status = "stretch" if spec.get("stretch") else item.get("status", "not run")
        if item.get("pending"):
            status = "open, in signoff/pending"
        summary = {"spec": spec, "status": status, "worst": None}
        figures = [row for row in values if row["row"] == spec["name"]]
        if figures:
            numbers = [float(row["value"]) for row in figures]
            pick = max if "max" in spec else min
            worst = pick(figures, key=lambda row: float(row["value"]))
            summary |= {"worst": worst, "least": min(numbers), "greatest": max(numbers),
                        "source": source(spec, worst["where"], worst["netlist"])}
        rows.append(summary)
    return rows


def last_run():
    """The report of the last run of signoff/mixer.toml, its name as a command with version and
    date, and its last line."""
    path = RUN / "report.json"
    if not path.is_file():
        raise SystemExit(f"{path} does not exist: run signoff on signoff/mixer.toml first")
    report = json.loads(path.read_text(encoding="utf-8"))
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    command = "signoff run --release signoff/mixer.toml" if report.get("release") else "signoff run signoff/mixer.toml"
    verdict = f"last line SIGNOFF {report['verdict']}"
    if report.get("release"):
        verdict += ", as a release admits no row on the pending list"
    return report, f"`{command}` (signoff {report['version']}, {stamp})", verdict


def read_record(path=None):
    """(comment lines, rows) of the recorded run that make record writes."""
    path = path or RECORD
    if not path.is_file():
        raise SystemExit(f"{path} does not exist: record the last run with make record")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    if not comments or not comments[0].startswith("figures of "):
        raise SystemExit(f"{path} does not name its run in its first line")
    return comments, list(csv.DictReader(line for line in lines if not line.startswith("#")))


def own_rows():
    """The names of the project's own rows: those of signoff/mixer.toml, not of the locked limits."""
    with open(ROOT / "signoff" / "mixer.toml", "rb") as handle:
        return [spec["name"] for spec in tomllib.load(handle).get("spec", [])]


def phase_margin_note(recorded):
    """Why phase_margin_dm reads 180 degrees, from the recorded rows, or None when it does not."""
    rows = {row["row"]: row for row in recorded}
    margin, peak = rows.get("phase_margin_dm"), rows.get("peak_return_ratio_dm")
    if not margin or not margin["worst"] or float(margin["greatest"]) < 180:
        return None
    where = "at every corner" if float(margin["least"]) >= 180 else "where the loop has no crossing"
    text = (f"phase_margin_dm reads 180 deg {where} because the active-feedback loop is designed to stay below a "
            "return ratio of unity, so it has no unity-gain crossing at which to take a margin. The loops bench then "
            "prints 180 with the peak return ratio beside it")
    bound = next((spec for spec in rows_of_limits() if spec["name"] == "peak_return_ratio_dm"), None)
    if peak and peak["worst"] and bound:
        text += (f", and peak_return_ratio_dm bounds that ratio ({float(peak['worst']):.3g} at {peak['where']} against "
                 f"at most {bound['max']:g})")
    return text + "."


def readme():
    comments, recorded = read_record()
    by_name = {row["row"]: row for row in recorded}
    specs = rows_of_limits()
    unknown = sorted(set(by_name) - {spec["name"] for spec in specs})
    if unknown:
        raise SystemExit(f"{RECORD} has rows that the limits lack ({', '.join(unknown)}): record the run again")
    own = own_rows()
    lines = [
        BEGIN,
        f"From {comments[0].removeprefix('figures of ')}. Each row's status says what its worst figure simulated: the core"
        " extracted (the blocks around it from their schematics) or the schematic. "
        f"{GAIN_DEFINITION} model_agreement holds the"
        " model against the whole mixer with the core extracted; no other row comes from the model."
        f" The first {len(specs) - len(own)} rows are the specification's, locked in `signoff/mixer.limits.toml`,"
        f" and the last {len(own)} are the project's own, in `signoff/mixer.toml`.",
        "",
        "| row | limit | worst | corner | least | greatest | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        row = by_name.get(spec["name"])
        if row is None:
            lines.append(f"| {name} | {limit_text(spec)} | not in the recorded run | | | | not run |")
            continue
        if not row["worst"]:
            lines.append(f"| {name} | {limit_text(spec)} | not measured | | | | {row['status']} |")
            continue
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        lines.append(
            f"| {name} | {limit_text(spec)} | {float(row['worst']):.3g}{unit} | {row['where']} | "
            f"{float(row['least']):.3g} | {float(row['greatest']):.3g} | {row['status']}, {row['source']} |"
        )
    note = phase_margin_note(recorded)
    if note:
        lines += ["", note]
    lines.append(END)

    text = README.read_text(encoding="utf-8")
    begin = text.find("<!-- results:")
    if begin < 0 or END not in text[begin:]:
        raise SystemExit(f"{README} has no results section to rewrite")
    head, rest = text[:begin], text[begin:]
    _, tail = rest.split(END, 1)
    README.write_text(head + "\n".join(lines) + tail, encoding="utf-8")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "typ":
        typ(argv[1].split(","))
    elif argv == ["typ-note"]:
        print(TYP_NOTE, end="")
    elif argv == ["readme"]:
        readme()
    else:
        raise SystemExit("usage: python3 -m jacmix.tables {typ FIF,FIF,...|typ-note|readme}")


if __name__ == "__main__":
    main()
