"""The make targets' arguments, checked before a target deletes or simulates anything.

    python3 -m jacmix.arguments TARGET NAME=VALUE ...

as in `python3 -m jacmix.arguments block BENCH=lobuf CORNER=ss_cold`. A bad value stops with a
message naming the variable and what it may be, and exit status 2.
"""

import importlib
import os
import re
import sys
import tomllib
from pathlib import Path

from .tables import JUDGED_IF

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ROOT / "benches" / "crossings.toml"

# the specification's IF range
IF_RANGE_GHZ = (0.1, 4.0)
MODES = ("wide", "narrow")

TARGETS = {
    "typ": ("TYP_FIF", "TYP_JOBS"),
    "model": ("MODE", "CORNER"),
    "block": ("BENCH", "CORNER"),
    "sweep-if": ("JOBS",),
    "p1db-full": ("JOBS",),
}
PLOTTING = ("model", "sweep-if", "p1db-full")


class ArgumentError(ValueError):
    pass


def configuration(path=CROSSINGS):
    """Corners and benches of a signoff configuration and of every file that it includes."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners, benches = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_benches = configuration(ROOT / name)
        corners += more_corners
        benches += more_benches
    corners += [corner["name"] for corner in data.get("corner", [])]
    benches += [bench["name"] for bench in data.get("bench", [])]
    return corners, benches


def fifs(text):
    values = text.split(",")
    for value in values:
        match = re.fullmatch(r"([0-9]*\.?[0-9]+)g", value)
        if not match or f"{float(match[1]):g}g" != value:
            raise ArgumentError(f"{value!r} is no IF in GHz written as signoff prints it (as 0.5g, 2g or 0.25g)")
        if not IF_RANGE_GHZ[0] <= float(match[1]) <= IF_RANGE_GHZ[1]:
            raise ArgumentError(f"{value!r} is outside the specification's IF range of {IF_RANGE_GHZ[0]:g} to "
                                f"{IF_RANGE_GHZ[1]:g} GHz")
    if len(set(values)) != len(values):
        raise ArgumentError(f"{text!r} names an IF twice")
    if JUDGED_IF not in values:
        raise ArgumentError(f"{text!r} lacks {JUDGED_IF}, the IF at which conversion_gain_typ is judged")


def mode(text):
    if text not in MODES:
        raise ArgumentError(f"{text!r} is no mode. It must be wide or narrow")


def corner(text):
    known, _ = configuration()
    if text not in known:
        raise ArgumentError(f"{text!r} is no corner of the sign-off or of the crossings. It must be one of "
                            f"{', '.join(known)}")


def bench(text):
    _, known = configuration()
    if text not in known:
        raise ArgumentError(f"{text!r} is no bench of {CROSSINGS.relative_to(ROOT)} or the sign-off. It must be one of "
                            f"{', '.join(known)}")


def jobs(text):
    cores = os.cpu_count() or 1
    if not re.fullmatch(r"[0-9]+", text) or not 1 <= int(text) <= cores:
        raise ArgumentError(f"{text!r} is no number of workers. It must be a whole number from 1 to {cores}, "
                            "the cores of this machine")


CHECKS = {"TYP_FIF": fifs, "TYP_JOBS": jobs, "MODE": mode, "CORNER": corner, "BENCH": bench, "JOBS": jobs}


def plotting():
    try:
        importlib.import_module("matplotlib")
    except ImportError:
        raise ArgumentError("matplotlib does not import, and this target draws its plot after its simulations. "
                            "Install it with python3 -m pip install matplotlib") from None


def check(target, assignments):
    """Every argument of a target, then what it needs to finish; the first fault stops it."""
    if target not in TARGETS:
        raise ArgumentError(f"no arguments are known for a target {target!r}")
    given = dict(assignment.partition("=")[::2] for assignment in assignments)
    for name in TARGETS[target]:
        if name not in given:
            raise ArgumentError(f"{name} was not passed to the check")
        try:
            CHECKS[name](given[name])
        except ArgumentError as error:
            raise ArgumentError(f"{name} {error}") from None
    if target in PLOTTING:
        plotting()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit("usage: python3 -m jacmix.arguments TARGET NAME=VALUE ...")
    try:
        check(argv[0], argv[1:])
    except ArgumentError as error:
        print(f"make {argv[0]}: {error}. Nothing was deleted or simulated.", file=sys.stderr)
        raise SystemExit(2)


if __name__ == "__main__":
    main()
