"""Block testbenches and the mode-change run, outside signoff, at one corner of the locked table."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import corners, measure, waveform

ROOT = Path(__file__).resolve().parent.parent
# toggles of the mode-change deck and the end of its run, in seconds
TOGGLES = (("wide to narrow", 50e-9, 250e-9), ("narrow to wide", 250e-9, 450e-9))


def run(bench, corner, build=ROOT / "build" / "blocks"):
    deck = ROOT / "benches" / "blocks" / f"{bench}.sp"
    if not deck.is_file():
        raise SystemExit(f"no block testbench {deck}")
    folder = build / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        (folder / "corner.spice").write_text(corners.header(corner))
    except corners.CornerError as error:
        raise SystemExit(str(error))
    pdk_root = os.environ.get("PDK_ROOT", "")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("reltol", ""):
        raise SystemExit(f"ngspice failed on {deck} at {corner}; see {folder / 'run.log'}")
    return folder, result.stdout


def modeswitch(folder):
    """Time from each mode change until the output common mode stays within 1% of its new value."""
    t, vectors = waveform.read_raw(folder / "modeswitch.raw")
    common = vectors["out_cm"]
    for label, toggle, end in TOGGLES:
        first = max(int(np.searchsorted(t, toggle)) - 1, 0)
        span = (t >= t[first]) & (t <= end)
        final = float(common[span][-1])
        recovery = measure.settle_time(t[span], {"out_cm": common[span]}, t[first], {"out_cm": final})
        before = float(np.interp(toggle, t, common))
        print(f"{label}: output common mode {before:.3f} V to {final:.3f} V, recovered in {recovery * 1e9:.1f} ns")
        print(f"  vcm {float(np.interp(toggle, t, vectors['v(vcm)'])):.3f} V to {float(vectors['v(vcm)'][span][-1]):.3f} V,"
              f" largest common-mode excursion {float(np.max(np.abs(common[span] - final))) * 1e3:.0f} mV")


# start of the kick in the kick deck, in seconds
KICK = 5e-9


def kick(folder):
    """Peak of the differential ringing after the kick and the time it takes to fall below 1% of that peak."""
    t, vectors = waveform.read_raw(folder / "kick.raw")
    ringing = vectors["out_dm"] - float(np.interp(KICK, t, vectors["out_dm"]))
    after = t >= KICK
    peak = float(np.max(np.abs(ringing[after])))
    if peak == 0:
        raise SystemExit("the kick left no response")
    above = np.nonzero(after & (np.abs(ringing) > 0.01 * peak))[0]
    if above[-1] == len(t) - 1:
        raise SystemExit(f"the ringing is still above 1% of its {peak * 1e3:.1f} mV peak at the end of the run")
    print(f"peak {peak * 1e3:.1f} mV, below 1% of it {(t[above[-1]] - KICK) * 1e9:.2f} ns after the kick")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m jacmix.blocks BENCH CORNER")
    bench, corner = argv
    folder, output = run(bench, corner)
    if bench == "modeswitch":
        modeswitch(folder)
    elif bench == "kick":
        kick(folder)
    else:
        for line in output.splitlines():
            if " = " in line and not line.startswith("Doing"):
                print(line)


if __name__ == "__main__":
    main()
