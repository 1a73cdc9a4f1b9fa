"""Model header of one corner, for decks that run outside signoff (block benches, the mode-switch run)."""

import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "mixer.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


class CornerError(ValueError):
    pass


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table.get("corner", [])}


def header(name, limits=LIMITS, pdk_root=None):
    """The .lib, .temp and vdd lines of corner name, as signoff writes them for the kit."""
    table = corners(limits)
    if name not in table:
        raise CornerError(f"no corner {name!r} in {limits} (it has {', '.join(table)})")
    corner = table[name]
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CornerError("PDK_ROOT is not set")
    models = Path(pdk_root) / MODELS
    if not models.is_dir():
        raise CornerError(f"{models} does not exist")
    lines = [
        f"* corner {name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m jacmix.corners CORNER > corner.spice")
    try:
        sys.stdout.write(header(argv[0]))
    except CornerError as error:
        raise SystemExit(str(error))


if __name__ == "__main__":
    main()
