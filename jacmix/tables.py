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
BEGIN = "<!-- results: written by python3 -m jacmix.tables readme from the run below -->"
END = "<!-- end of results -->"


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"{path} does not exist: run signoff first")
    with open(path, newline="", encoding="utf-8") as handle:
        return list(csv.DictReader(handle))


def typ(fifs, log=TYP_LOG):
    """The make typ table of conversion gain, and the status of the one run that a row judges.

    The rows hold wide mode at 0.5 GHz IF, so the narrow-mode runs and the other IF points are
    shown and not judged. A run that gave no figure fails, whatever its cause.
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
    print("conversion gain at tt, schematic, LO 24 GHz 0 dBm, RF -30 dBm")
    print("IF GHz   " + "".join(f"{fif.rstrip('g'):>9}" for fif in fifs))
    for mode in ("wide", "narrow"):
        print(f"{mode:<9}" + "".join(f"{gains[(mode, fif)]:>7.2f}dB" for fif in fifs))

    spec = next(spec for spec in rows_of_limits() if spec["name"] == "conversion_gain_typ")
    judged = ("wide", "0.5g")
    if judged not in gains:
        raise SystemExit(f"make typ: the row {spec['name']} holds wide mode at 0.5 GHz IF, which this table lacks")
    gain = gains[judged]
    met = gain >= spec["min"]
    print(f"status: {'met' if met else 'MISSED'}, {spec['name']} is {gain:.2f} dB in wide mode at 0.5 GHz IF "
          f"(at least {spec['min']:g} dB)")
    print("the rows hold wide mode at 0.5 GHz IF, so the other runs are shown and not judged")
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


def readme():
    report, name, verdict = last_run()
    values = read_values(RUN / "spec" / "values.csv")
    lines = [
        BEGIN,
        f"From {name}, {verdict}. Each row's status says what its worst figure simulated: the core"
        " extracted (the blocks around it from their schematics) or the schematic. model_agreement holds the"
        " model against the whole mixer with the core extracted; no other row comes from the model.",
        "",
        "| row | limit | worst | corner | least | greatest | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in summaries(report, values):
        spec, worst = row["spec"], row["worst"]
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        if worst is None:
            lines.append(f"| {name} | {limit_text(spec)} | not measured | | | | {row['status']} |")
            continue
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        lines.append(
            f"| {name} | {limit_text(spec)} | {float(worst['value']):.3g}{unit} | {worst['where']} | "
            f"{row['least']:.3g} | {row['greatest']:.3g} | {row['status']}, {row['source']} |"
        )
    lines.append(END)

    text = README.read_text(encoding="utf-8")
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{README} has no results section to rewrite")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    README.write_text(head + "\n".join(lines) + tail, encoding="utf-8")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "typ":
        typ(argv[1].split(","))
    elif argv == ["readme"]:
        readme()
    else:
        raise SystemExit("usage: python3 -m jacmix.tables {typ FIF,FIF,...|readme}")


if __name__ == "__main__":
    main()
