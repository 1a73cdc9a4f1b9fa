"""The model bench: block simulations at one corner and mode, the model built from them, and the
whole mixer's transistors at 2 GHz IF against the model.

    python3 -m jacmix.modelbench                         the command bench, in $SIGNOFF_DIR
    python3 -m jacmix.modelbench show FOLDER MODE CORNER make model's table, verdict and plot of a sim

The bench puts the corner's header and its cells in front of each deck of benches/model/ and of
benches/conv.sp, prints the figures as "name = number" and writes model_response.csv.
"""

import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import measure, model, post, tables, waveform
from .pexmerge import number

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "ip" / "jacmix.spice"
CONV = ROOT / "benches" / "conv.sp"

REPORTED_IF = (0.1e9, 0.5e9, 2e9, 4e9)
AGREEMENT_IF = 2e9
RESPONSE = np.logspace(np.log10(0.05e9), np.log10(6e9), 121)

# where the small-signal terms are read
LOW = 0.1e9
REFERENCE = 0.5e9
MIDDLE = 1e9
HIGH = 2e9
EDGE = 4e9

FLO = 24e9
SMALL_DBM = -30
LARGE_DBM = -12
# each quad gate's bias resistor, typical, and the hold across it
BIAS_OHMS = 10.9e3
SOURCE_OHMS = 100.0
SUPPLY_HOLDS = ("0.3", "0", "-0.3")
# amplitude of the quadout deck's test current
QUAD_TEST_CURRENT = 20e-6


# parameters that the follower's own terms do not use
FOLLOWER_FREE = ("gm", "share", "ro", "co", "gmp", "cgd", "gmf", "cn", "inductance", "inductor_loss", "damping", "gate_capacitance",
                 "quad_conductance", "quad_capacitance", "switch_transconductance", "switch_conductance", "drain_conductance",
                 "drain_capacitance")


class BenchError(RuntimeError):
    pass


def source_amplitude(dbm):
    """Peak amplitude of each side's source for a differential power into 100 ohm, as conv's decks."""
    return math.sqrt(0.8 * 10 ** (dbm / 10)) / 2


def feedback_inductor(top=TOP):
    """(L, series loss) of the feedback inductors in the top level, from their l, q and f0."""
    found = []
    for line in top.read_text(encoding="utf-8").splitlines():
        fields = line.lower().split()
        if len(fields) > 3 and fields[0].startswith("xlf") and fields[3] == "inductor":
            values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            try:
                inductance, quality, centre = (number(values[key]) for key in ("l", "q", "f0"))
            except KeyError as missing:
                raise BenchError(f"{top}: {fields[0]} has no {missing.args[0]}") from None
            found.append((inductance, 2 * math.pi * centre * inductance / quality))
    if len(found) != 2 or found[0] != found[1]:
        raise BenchError(f"{top}: expected two equal feedback inductors, found {found}")
    return found[0]


class Simulator:
    """Runs one deck at a time in the bench's folder, with the corner's header and the cells."""

    def __init__(self, folder, header, cells, wide):
        self.folder, self.header, self.cells, self.wide = Path(folder), header, cells, wide

    def compose(self, template, params):
        lines = template.read_text(encoding="utf-8").splitlines()
        # the cells come from signoff, so a deck's own copies of them are dropped
        body = [line for line in lines[1:] if not re.match(r"(?i)^\.include\s+\S*ip/", line)]
        if not body or body[-1].strip().lower() != ".end":
            raise BenchError(f"{template} does not end with .end")
        head = [lines[0], f'.include "{self.header}"', f'.include "{self.cells}"', f'.include "{TOP}"']
        # the last .param wins, so the mode and the bench's settings follow the deck's defaults
        settings = {"wide": self.wide, **params}
        tail = [".param " + " ".join(f"{name}={value}" for name, value in settings.items()), ".end"]
        return "\n".join(head + body[:-1] + tail) + "\n"

    def run(self, template, name=None, **params):
        name = name or template.stem
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.compose(template, params), encoding="utf-8")
        log = self.folder / f"{name}.log"
        with open(log, "w", encoding="utf-8") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(encoding="utf-8", errors="replace")
        errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*error\b", line)]
        if done.returncode != 0 or errors:
            raise BenchError(f"ngspice failed on {deck} (exit {done.returncode}): {errors[:2]}; see {log}")


def at(freq, response, where):
    """A complex response at one frequency, between the points of a logarithmic sweep."""
    if not freq[0] <= where <= freq[-1]:
        raise model.ModelError(f"the sweep from {freq[0]:g} to {freq[-1]:g} Hz misses {where:g} Hz")
    log_freq, point = np.log(freq), math.log(where)
    return complex(np.interp(point, log_freq, response.real), np.interp(point, log_freq, response.imag))


def differential(vectors, positive, negative):
    try:
        return vectors[f"v({positive})"] - vectors[f"v({negative})"]
    except KeyError as missing:
        raise model.ModelError(f"the block result lacks {missing.args[0]}") from None


def read_sweeps(folder, names):
    """The ac results named, on one common sweep."""
    sweeps = {}
    freq = None
    for name in names:
        this, vectors = waveform.read_raw(folder / f"{name}.raw")
        if freq is not None and (len(this) != len(freq) or not np.allclose(this, freq)):
            raise model.ModelError(f"{name}.raw has another sweep than the other block results")
        freq, sweeps[name] = this, vectors
    return freq, sweeps


def switch_terms(freq, drain, division, reverse):
    """The held on-switch and the transconductor's drain node, per side, from three responses: the
    drain node's voltage for a unit current into it with the outputs shorted, the share of that
    current that the switch passes to the outputs, and the drain node's voltage over the output's
    when the output is driven."""
    node = 1 / drain
    drain_node = at(freq, (1 - division) * node, LOW)
    switch_input = at(freq, division * node, LOW)
    conductance = at(freq, reverse * node, LOW).real
    capacitance = at(freq, (1 - division) * node, HIGH).imag / (2 * math.pi * HIGH)
    return {
        "switch_transconductance": switch_input.real - conductance,
        "switch_conductance": conductance,
        "drain_conductance": drain_node.real,
        "drain_capacitance": capacitance,
    }


def small_signal_terms(folder, inductance, inductor_loss):
    """The model's small-signal parameters, less the switched share, from the load, gate and switch decks."""
    freq, runs = read_sweeps(folder, ("load_output", "load_gate", "load_lg", "load_rf", "gate", "switch"))
    output = runs["load_output"]
    out = differential(output, "outp", "outn")
    z_side = out / 2
    follower = differential(output, "ifp", "ifn") / out
    gate_transfer = differential(output, "gp", "gn") / differential(output, "ifp", "ifn")
    open_gate = differential(runs["load_gate"], "gp", "gn") / 2
    load_drive = differential(runs["load_lg"], "outp", "outn") / differential(runs["load_lg"], "lgp", "lgn")
    rf_drive = differential(runs["load_rf"], "outp", "outn") / differential(runs["load_rf"], "rfp", "rfn")
    gate = differential(runs["gate"], "xdut.gp", "xdut.gn") / 2

    def omega(where):
        return 2 * math.pi * where

    # held switch and drain node: a unit current into each drain, half the difference on each side
    drain = differential(runs["switch"], "xdut.xcore.gmp", "xdut.xcore.gmn") / 2
    shorted = post.saved(runs["switch"], "i(vshort)")
    reverse = differential(output, "xcore.gmp", "xcore.gmn") / out
    switch = switch_terms(freq, drain, shorted, reverse)
    held_switch = SimpleNamespace(**switch)

    # follower: its pole from the loss at the band edge, its delay from the phase left at 2 GHz
    follower_gain = abs(at(freq, follower, LOW))
    excess = (follower_gain / abs(at(freq, follower, EDGE))) ** 2 - 1
    if excess < 1e-6:
        raise model.ModelError(f"the follower loses no gain by {EDGE:g} Hz, so it shows no pole")
    pole = EDGE / math.sqrt(excess)
    delay = -(np.angle(at(freq, follower, HIGH)) + math.atan(HIGH / pole)) / omega(HIGH)
    lone = model.Parameters.from_mapping(dict.fromkeys(FOLLOWER_FREE, 1.0) | {"quad_capacitance": 0.0,
        "follower_gain": follower_gain, "follower_pole": pole, "follower_delay": delay, "follower_input": 0.0})
    bootstrap = 1j * omega(HIGH) * (1 - model.follower(lone, HIGH))

    # output node, less the held switch: Ro at 0.1 GHz, then the follower's input and Co from 2 GHz
    admittance = 1 / z_side - model.switch_admittance(held_switch, freq)
    conductance = at(freq, admittance, LOW).real
    high = at(freq, admittance, HIGH)
    follower_input = (high.real - conductance) / bootstrap.real
    load_transfer = -load_drive / z_side
    gate_rest = 1 / at(freq, gate, HIGH) - 1 / (inductor_loss + 1j * omega(HIGH) * inductance)
    pair = -at(freq, gate_transfer / open_gate, MIDDLE)

    # the held switch's output current over its division gives the transconductor's own
    drain_current = at(freq, rf_drive / z_side, REFERENCE) / complex(model.switch_division(held_switch, REFERENCE))
    terms = {
        "gm": abs(drain_current),
        "ro": 1 / conductance,
        "co": (high.imag - follower_input * bootstrap.imag) / omega(HIGH),
        "gmp": at(freq, load_transfer, LOW).real,
        "cgd": -at(freq, load_transfer, HIGH).imag / omega(HIGH),
        "gmf": pair.real,
        "cn": pair.imag / omega(MIDDLE),
        "inductance": inductance,
        "inductor_loss": inductor_loss,
        "damping": 1 / gate_rest.real if gate_rest.real > 0 else math.nan,
        "gate_capacitance": gate_rest.imag / omega(HIGH),
        "follower_gain": follower_gain,
        "follower_pole": pole,
        "follower_delay": delay,
        "follower_input": follower_input,
        **switch,
    }
    rf_divider = differential(runs["load_rf"], "rfp", "rfn")
    return terms, rf_divider, freq


def switched_share(folder, gm):
    """Share of the rf current that the running quad turns into if current, and the lo at the quad."""
    t, vectors = waveform.read_raw(folder / "share.raw")
    fif = float(post.saved(vectors, "par_fif")[0])
    flo = float(post.saved(vectors, "par_flo")[0])
    start, stop = t[0], t[-1]
    current = measure.tone(t, post.saved(vectors, "i(vshort)"), fif, start, stop)
    rf = measure.tone(t, differential(vectors, "rfp", "rfn"), flo + fif, start, stop)
    lo = measure.tone(t, differential(vectors, "xdut.loqp", "xdut.loqn"), flo, start, stop)
    # the short carries one side's if current, half the difference that the quad steers
    share = 2 * abs(current) / (2 / math.pi * gm * abs(rf))
    return share, abs(lo) / 2


def quad_admittance(folder, loaded):
    """Gq and Cq: what the running quad adds to the load's admittance at the test tone."""
    t, vectors = waveform.read_raw(folder / "quadout.raw")
    ftest = float(post.saved(vectors, "par_ftest")[0])
    swing = measure.tone(t, differential(vectors, "xdut.outp", "xdut.outn"), ftest, t[0], t[-1])
    # the test current flows into outp and out of outn, so each side sees half the swing
    added = 2 * QUAD_TEST_CURRENT / swing - model.load_admittance(loaded, ftest)
    return {"quad_conductance": added.real, "quad_capacitance": added.imag / (2 * math.pi * ftest)}


def test_tone(folder, name, *signals):
    """Amplitudes at the test tone of a curve deck's run, each signal a function of its vectors."""
    t, vectors = waveform.read_raw(folder / f"{name}.raw")
    ftest = float(post.saved(vectors, "par_ftest")[0])
    return [abs(measure.tone(t, signal(vectors), ftest, t[0], t[-1])) for signal in signals]


def supply_coupling(folder, share_balanced):
    states = []
    common = []
    for hold in SUPPLY_HOLDS:
        _, vectors = waveform.read_raw_point(folder / f"supply_{hold}.raw")
        states.append(complex(differential(vectors, "ifp", "ifn")[0]))
        common.append(complex((vectors["v(ifp)"][0] + vectors["v(ifn)"][0]) / 2))
    dm = model.lo_average(share_balanced, *states)
    cm = model.lo_average(share_balanced, *common)
    return dm, cm


def output_noise(folder):
    _, sweep = waveform.read_raw(folder / "noise_steering.raw")
    gate = post.saved(sweep, "xdut.loqp") - post.saved(sweep, "xdut.loqn")
    steering = measure.steering_range(gate, post.saved(sweep, "xdut.xcore.gmp"))
    densities = {}
    for state, hold in (("switched", "0.3"), ("balanced", "0")):
        _, noise = waveform.read_raw_point(folder / f"noise_{hold}.raw")
        densities[state] = float(post.saved(noise, "onoise_spectrum")[0]) ** 2
    return steering, densities


def report(name, value):
    if not math.isfinite(value):
        raise model.ModelError(f"{name} is {value}")
    post.report(name, value)


def bench(folder, header, cells, wide):
    sim = Simulator(folder, header, cells, wide)
    inductance, inductor_loss = feedback_inductor()

    # small signal, quad held switched
    sim.run(DECKS / "load.sp")
    sim.run(DECKS / "gate.sp")
    sim.run(DECKS / "switch.sp")
    terms, rf_divider, freq = small_signal_terms(folder, inductance, inductor_loss)

    # switched share and the quad's output admittance, lo running
    sim.run(DECKS / "share.sp")
    share, lo_at_quad = switched_share(folder, terms["gm"])
    sim.run(DECKS / "quadout.sp", itest=f"{QUAD_TEST_CURRENT:g}")
    loaded = model.Parameters.from_mapping({**terms, "share": share, "quad_conductance": 1.0, "quad_capacitance": 0.0})
    quad = quad_admittance(folder, loaded)
    params = model.Parameters.from_mapping({**terms, "share": share, **quad})
    response = model.if_response(params, RESPONSE)
    held = model.held_response(params, RESPONSE)

    # large signal at 0.5 GHz: the pin voltage of each power at 24.5 GHz, and the if current it gives
    divider = abs(at(freq, rf_divider, FLO + REFERENCE)) / abs(at(freq, rf_divider, REFERENCE))
    rf_pins = {level: 2 * source_amplitude(level) * abs(at(freq, rf_divider, FLO + REFERENCE)) for level in (SMALL_DBM, LARGE_DBM)}
    transconductor = {}
    for label, level in (("small", SMALL_DBM), ("large", LARGE_DBM)):
        sim.run(DECKS / "gmcurve.sp", f"gmcurve_{label}", arf=f"{source_amplitude(level) * divider:.6g}")
        transconductor[label] = test_tone(folder, "gmcurve", lambda v: differential(v, "rfp", "rfn"), lambda v: post.saved(v, "i(vshort)"))
    gm_drop = model.curve_drop_db(*transconductor["small"], *transconductor["large"])
    currents = {"small": model.if_current(params, rf_pins[SMALL_DBM]), "large": model.if_current(params, rf_pins[LARGE_DBM], gm_drop)}
    stack = {}
    for label in ("small", "large"):
        sim.run(DECKS / "stackcurve.sp", f"stackcurve_{label}", itest=f"{currents[label]:.6g}")
        swing, = test_tone(folder, "stackcurve", lambda v: differential(v, "xdut.outp", "xdut.outn"))
        stack[label] = (currents[label], swing)
    stack_drop = model.curve_drop_db(*stack["small"], *stack["large"])
    compression = model.compression_db(gm_drop, stack_drop)

    # supply and noise at frozen lo states
    sim.run(DECKS / "noise.sp")
    steering, densities = output_noise(folder)
    share_balanced = model.balanced_share(steering, lo_at_quad)
    sim.run(DECKS / "supply.sp")
    supply_dm, supply_cm = supply_coupling(folder, share_balanced)
    conversion = abs(model.if_response(params, REFERENCE))
    factor = model.noise_factor(share_balanced, densities["switched"], densities["balanced"], conversion, SOURCE_OHMS)

    # the whole mixer's transistors at the agreement point
    sim.run(CONV, "transistors", fif=f"{AGREEMENT_IF:g}")
    t, vectors = waveform.read_raw(folder / "conv.raw")
    transistors = post.Conversion(t, vectors).gain_db()
    model_gain = float(model.conversion_gain_db(params, AGREEMENT_IF))

    report("gain_error_db", abs(model_gain - transistors))
    report("model_gain_2ghz_db", model_gain)
    report("transistor_gain_2ghz_db", transistors)
    for where in REPORTED_IF:
        report(f"model_gain_{where / 1e9:g}ghz_db".replace(".", "p"), float(model.conversion_gain_db(params, where)))
    for where in REPORTED_IF:
        report(f"model_held_gain_{where / 1e9:g}ghz_db".replace(".", "p"), float(model.held_gain_db(params, where)))
    report("model_flat_held_db", model.held_flatness_db(params))
    report("model_flat_converting_db", model.converting_flatness_db(params))
    report("model_compression_db", compression)
    report("model_transconductor_drop_db", -gm_drop)
    report("model_stack_drop_db", -stack_drop)
    report("model_supply_dm_db", 20 * math.log10(max(abs(supply_dm), 1e-12)))
    report("model_supply_cm_db", 20 * math.log10(abs(supply_cm)))
    report("model_nf_dsb_db", 10 * math.log10(factor))
    report("model_balanced_share", share_balanced)
    report("lo_at_quad_v", lo_at_quad)
    for name, value in asdict(params).items():
        post.report(f"model_{name}", value)
    print("note: model figures come from the model; transistor_gain_2ghz_db from the whole mixer's transient")
    print("note: model_gain_* and model_flat_converting_db are the converting state, lo running; model_held_gain_* and "
          "model_flat_held_db the quad held switched, as the ifac bench")
    print("note: model_nf_dsb_db is an estimate from .noise at frozen lo states, not a periodic noise analysis")
    print("note: model_supply_dm_db is the supply's differential gain averaged over frozen lo states at 200 MHz; "
          "a balanced circuit gives only the numerical floor of -240 dB")

    with open(Path(folder) / "model_response.csv", "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["if_hz", "model_gain_db", "model_held_gain_db"])
        for where, value, held_value in zip(RESPONSE, 20 * np.log10(np.abs(response)), 20 * np.log10(np.abs(held))):
            writer.writerow([f"{where:.6g}", f"{value:.6g}", f"{held_value:.6g}"])


def figures(log):
    values = {}
    for line in log.read_text(encoding="utf-8").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def show(out, mode, corner):
    """make model's table from the bench's run under out, and its plot of the IF response."""
    runs = sorted(Path(out).glob("spec/model/*/command.log"))
    if len(runs) != 1:
        raise SystemExit(f"make model: the sim left {len(runs)} model runs under {out}, not one; see {out}.log")
    folder = runs[0].parent
    values = figures(runs[0])
    needed = ["gain_error_db", "model_gain_2ghz_db", "transistor_gain_2ghz_db", "model_compression_db",
              "model_transconductor_drop_db", "model_stack_drop_db", "model_supply_dm_db", "model_supply_cm_db",
              "model_nf_dsb_db"] + [f"model_gain_{where / 1e9:g}ghz_db".replace(".", "p") for where in REPORTED_IF]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SystemExit(f"make model: the bench printed no {', '.join(missing)}; see {runs[0]}")
    netlist = tables.simulated(folder / "cells.spice")
    print(f"model of the mixer in {mode} mode at {corner}, from block simulations at {corner} ({netlist})")
    print("IF GHz        " + "".join(f"{where / 1e9:>8g}" for where in REPORTED_IF))
    print("gain dB       " + "".join(f"{values[f'model_gain_{where / 1e9:g}ghz_db'.replace('.', 'p')]:>8.2f}" for where in REPORTED_IF))
    print(f"compression at {LARGE_DBM} dBm, 0.5 GHz IF: {values['model_compression_db']:.2f} dB "
          f"(transconductor {values['model_transconductor_drop_db']:.2f} dB, stack {values['model_stack_drop_db']:.2f} dB)")
    print(f"supply coupling at 200 MHz: differential {values['model_supply_dm_db']:.1f} dB, common mode "
          f"{values['model_supply_cm_db']:.1f} dB")
    print(f"noise: DSB noise figure {values['model_nf_dsb_db']:.1f} dB, an estimate from .noise at frozen lo states, "
          "not a periodic noise analysis")
    print(f"against the whole mixer's transistors at 2 GHz IF ({netlist}): model {values['model_gain_2ghz_db']:.2f} dB, "
          f"transistors {values['transistor_gain_2ghz_db']:.2f} dB, difference {values['gain_error_db']:.2f} dB")
    verdict, met = agreement(values["gain_error_db"], mode)
    print(verdict)
    picture = Path(out) / f"model_{mode}_{corner}.png"
    from . import plots
    transistors = (AGREEMENT_IF / 1e9, values["transistor_gain_2ghz_db"], f"transistors at {AGREEMENT_IF / 1e9:g} GHz IF ({netlist})")
    try:
        plots.model_response(folder / "model_response.csv", picture, f"model, {mode} mode, {corner}", transistors)
    except plots.PlotError as error:
        raise SystemExit(f"make model: {error}")
    print(f"plot: {picture}")
    if not met:
        raise SystemExit(1)


def agreement(error, mode):
    """make model's verdict line on the model's gain error, against model_agreement's limit, and
    whether the row is met; the row holds wide mode, so a narrow-mode error is shown and not judged."""
    spec = next(spec for spec in tables.rows_of_limits() if spec["name"] == "model_agreement")
    limit = f"at most {spec['max']:g} {spec['unit']}"
    if mode != "wide":
        return (f"model_agreement: not judged, as the row holds wide mode; in narrow mode the model is {error:.2f} dB "
                f"from the transistors, against the row's {limit}"), True
    met = error <= spec["max"]
    return (f"model_agreement: {'met' if met else 'MISSED'}, the model is {error:.2f} dB from the transistors at "
            f"{AGREEMENT_IF / 1e9:g} GHz IF against {limit}"), met


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["show"] and len(argv) == 4:
        return show(*argv[1:])
    if argv:
        raise SystemExit("usage: python3 -m jacmix.modelbench [show FOLDER MODE CORNER]")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set: the model bench runs as a signoff command bench")
    wide = os.environ.get("SIGNOFF_WIDE", "1")
    if wide not in ("1", "0", "1.0", "0.0"):
        raise SystemExit(f"SIGNOFF_WIDE is {wide!r}; the mode is 1 (wide) or 0 (narrow)")
    try:
        bench(folder, header, cells, int(float(wide)))
    except (BenchError, model.ModelError, measure.MeasureError, waveform.WaveformError) as error:
        raise SystemExit(f"model bench: {error}")


if __name__ == "__main__":
    main()
