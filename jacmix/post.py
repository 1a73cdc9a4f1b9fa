"""Figures of the benches, from the files that each deck writes in its signoff run folder.

Anything that cannot be measured raises, so a run gives no figure rather than a wrong one.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, waveform

# gate-voltage limit of the process, and the devices' terminal pairs it covers
GATE_PAIRS = (("gate", "drain"), ("gate", "source"), ("gate", "bulk"), ("drain", "source"))
JUNCTION_PAIRS = (("drain", "bulk"), ("source", "bulk"))


def report(name, value):
    print(f"{name} = {value:.6g}")


def node_voltage(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise measure.MeasureError(f"no saved voltage for node {node}") from None


def window(t):
    """Start and end of the saved span, which each deck makes a whole number of periods of every tone."""
    return t[0], t[-1]


def stress(folder, t, vectors):
    """(peak, label) of the largest voltage across a gate or a channel, and across a junction, of any MOS."""
    worst = {"gate": (0.0, ""), "junction": (0.0, "")}
    for device in netlist.mos_devices(folder / "run.sp"):
        terminals = {role: node_voltage(vectors, getattr(device, role), len(t)) for role in ("drain", "gate", "source", "bulk")}
        for kind, pairs in (("gate", GATE_PAIRS), ("junction", JUNCTION_PAIRS)):
            for first, second in pairs:
                peak = float(np.max(np.abs(terminals[first] - terminals[second])))
                if peak > worst[kind][0]:
                    worst[kind] = (peak, f"{device.name} {first}-{second}")
    return worst["gate"], worst["junction"]


class Conversion:
    """The IF and RF tones of a conversion transient, and any other tone over the same window."""

    def __init__(self, t, vectors):
        self.t = t
        self.fif = float(vectors["v(par_fif)"][0])
        self.flo = float(vectors["v(par_flo)"][0])
        self.start, self.stop = window(t)
        self.output = vectors["v(ifp)"] - vectors["v(ifn)"]
        self.if_tone = self.tone(self.output, self.fif)
        self.rf_tone = self.tone(vectors["v(rfp)"] - vectors["v(rfn)"], self.flo + self.fif)

    def tone(self, signal, freq):
        return measure.tone(self.t, signal, freq, self.start, self.stop)

    def gain_db(self):
        return measure.gain_db(abs(self.if_tone), abs(self.rf_tone))


def conv(folder):
    t, v = waveform.read_raw(folder / "conv.raw")
    tones = Conversion(t, v)
    report("gain_db", tones.gain_db())
    lo_tone = tones.tone(tones.output, tones.flo)
    report("lo_feedthrough_dbc", measure.dbc(max(abs(lo_tone), 1e-15), abs(tones.if_tone)))

    supply = float(np.mean(v["v(vdd)"]))
    current = -float(np.mean(v["i(vdd)"]))
    report("power_mw", supply * current * 1e3)

    quad_drive = tones.tone(v["v(xdut.loqp)"] - v["v(xdut.loqn)"], tones.flo)
    report("lo_at_quad_v", abs(quad_drive) / 2)

    (gate_peak, gate_label), (junction_peak, junction_label) = stress(folder, t, v)
    report("vmax_v", gate_peak)
    report("vjunction_v", junction_peak)
    print(f"note: vmax_v is across {gate_label}, vjunction_v across {junction_label}")


def ifac(folder):
    freq, wide = waveform.read_raw(folder / "ifac_wide.raw")
    report("flat_db", measure.flatness_db(freq, wide["response"]))
    freq, narrow = waveform.read_raw(folder / "ifac_narrow.raw")
    report("narrow_bw_ghz", measure.bandwidth_hz(freq, narrow["response"]) / 1e9)
    in_band = (freq >= 0.1e9) & (freq <= 4e9)
    levels = 20 * np.log10(np.abs(wide["response"][in_band]))
    reference = 20 * np.log10(np.abs(np.interp(np.log(0.5e9), np.log(freq), np.abs(wide["response"]))))
    report("wide_gain_db", reference)
    report("wide_peak_db", float(levels.max() - reference))
    report("wide_dip_db", float(levels.min() - reference))


def headroom(t, vectors):
    """Least voltage across the signal path at -12 dBm, from node voltages alone, so that it reads
    the extracted core as well as the schematic: the transconductor's drain at every instant, each
    quad switch at the lo crossings, and each pmos load from VDD."""
    length = len(t)
    quad_sources = {node: node_voltage(vectors, f"xdut.xcore.{node}", length) for node in ("gmp", "gmn")}
    outputs = {node: node_voltage(vectors, f"xdut.{node}", length) for node in ("outp", "outn")}
    supply = node_voltage(vectors, "vdd", length)
    drive = node_voltage(vectors, "xdut.loqp", length) - node_voltage(vectors, "xdut.loqn", length)
    crossings = np.nonzero(np.sign(drive[1:]) != np.sign(drive[:-1]))[0]
    if crossings.size == 0:
        raise measure.MeasureError("the lo never crosses in the window")
    transconductor = {node: float(np.min(voltage)) for node, voltage in quad_sources.items()}
    switches = {f"{output}-{source}": float(np.min((outputs[output] - quad_sources[source])[crossings]))
                for output in outputs for source in quad_sources}
    loads = {output: float(np.min(supply - voltage)) for output, voltage in outputs.items()}
    return measure.worst(transconductor, "min"), measure.worst(switches, "min"), measure.worst(loads, "min")


def p1db(folder):
    t, small = waveform.read_raw(folder / "p1db_small.raw")
    small_gain = Conversion(t, small).gain_db()
    t, large = waveform.read_raw(folder / "p1db_large.raw")
    large_gain = Conversion(t, large).gain_db()
    report("gain_small_db", small_gain)
    report("gain_large_db", large_gain)
    report("compression_db", measure.compression_db(small_gain, large_gain))
    (drain, drain_v), (switch, switch_v), (load, load_v) = headroom(t, large)
    report("transconductor_vds_v", drain_v)
    report("quad_crossing_vds_v", switch_v)
    report("load_vsd_v", load_v)
    print(f"note: least voltages at -12 dBm: transconductor drain {drain}, quad switch {switch} at the lo crossings, load on {load}")


def psrr(folder):
    t, on = waveform.read_raw(folder / "psrr_on.raw")
    t_off, off = waveform.read_raw(folder / "psrr_off.raw")
    fripple = float(on["v(par_fripple)"][0])
    ripple = float(on["v(par_ripple)"][0])
    start, stop = window(t)
    residue = measure.difference_tone(t, on["v(ifp)"] - on["v(ifn)"], off["v(ifp)"] - off["v(ifn)"], fripple, start, stop, t_off=t_off)
    at_pin = measure.difference_tone(t, on["v(vdd)"], off["v(vdd)"], fripple, start, stop, t_off=t_off)
    # a perfectly balanced sample leaves only numerical residue, so the figure is floored at 1 nV
    report("rejection_db", measure.rejection_db(ripple, max(abs(residue), 1e-9)))
    report("ripple_at_pin_mv", abs(at_pin) * 1e3)


# nominal bias line current; an operating point far below it is the zero-current state
NOMINAL_BIAS = 50e-6
BIAS_LINES = {
    "ibgm": "@n.xdut.xbias.xgm2.nsg13_lv_pmos[ids]",
    "iblo": "@n.xdut.xbias.xlo2.nsg13_lv_pmos[ids]",
    "ibq": "@n.xdut.xbias.xq2.nsg13_lv_pmos[ids]",
    "ibcm": "@n.xdut.xbias.xcm2.nsg13_lv_pmos[ids]",
    "ibfb": "@n.xdut.xbias.xfb2.nsg13_lv_nmos[ids]",
    "ibif": "@n.xdut.xbias.xif2.nsg13_lv_nmos[ids]",
}


def saved(vectors, name):
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return vectors[key]
    raise measure.MeasureError(f"the deck saved no vector {name}")


def startup(folder):
    _, op = waveform.read_raw_point(folder / "startup_op.raw")
    t, tran = waveform.read_raw(folder / "startup_tran.raw")
    ramp_end = float(saved(tran, "par_tramp")[-1])
    design = {}
    currents = {}
    for line, vector in BIAS_LINES.items():
        design[line] = abs(float(saved(op, vector)[0]))
        if design[line] < 0.5 * NOMINAL_BIAS:
            raise measure.MeasureError(f"operating point has {line} at {design[line]:.3g} A, the zero-current state")
        currents[line] = np.abs(saved(tran, vector))
    report("settle_ns", measure.settle_time(t, currents, ramp_end, design) * 1e9)


# file name parts of the loops deck: mode, quad hold and probe sign
LOOP_FILES = {"wide": "1", "narrow": "0", "switched": "0.3", "balanced": "0", "dm": "-1", "cm": "1"}
LOOP_STATES = [(mode, state) for mode in ("wide", "narrow") for state in ("switched", "balanced")]


def return_ratio(folder, mode, state, loop):
    stem = "loops_" + "_".join(LOOP_FILES[part] for part in (mode, state, loop))
    freq, voltage = waveform.read_raw(folder / f"{stem}_voltage.raw")
    freq_current, current = waveform.read_raw(folder / f"{stem}_current.raw")
    if len(freq) != len(freq_current) or not np.allclose(freq, freq_current):
        raise measure.MeasureError(f"{mode} {state} {loop}: the two probe runs have different sweeps")
    # double injection: voltage and current return ratios, then their combination
    voltage_ratio = -voltage["v(gp)"] / voltage["v(lgp)"]
    injected = current["i(vprp)"]
    current_ratio = -injected / (1 + injected)
    return freq, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loops(folder):
    margins = {"dm": {}, "cm": {}}
    peaks = {"dm": {}, "cm": {}}
    for mode, state in LOOP_STATES:
        for loop in ("dm", "cm"):
            freq, ratio = return_ratio(folder, mode, state, loop)
            result = measure.loop_margin(freq, ratio)
            label = f"{mode}_{state}"
            margins[loop][label] = result.margin_deg
            peaks[loop][label] = result.peak
            report(f"pm_{loop}_{label}_deg", result.margin_deg)
            report(f"peak_rr_{loop}_{label}", result.peak)
    for loop in ("dm", "cm"):
        label, margin = measure.worst(margins[loop], "min")
        report(f"pm_{loop}_deg", margin)
        print(f"note: least {loop} margin in {label}")
    label, peak = measure.worst(peaks["dm"], "max")
    report("peak_rr_dm", peak)
    print(f"note: largest dm return ratio in {label}")
    label, peak = measure.worst(peaks["cm"], "min")
    report("least_peak_rr_cm", peak)
    print(f"note: least common-mode loop gain in {label}")


BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE = 290.0
# differential source resistance of the rf port
SOURCE_OHMS = 100.0
# lo amplitude per side at the quad gates that weights the frozen states, the lo buffer's design floor
LO_AT_QUAD = 0.35


def nf(folder):
    _, sweep = waveform.read_raw(folder / "nf_steering.raw")
    gate = saved(sweep, "xdut.loqp") - saved(sweep, "xdut.loqn")
    steering = measure.steering_range(gate, saved(sweep, "xdut.xcore.gmp"))
    outputs = {}
    for state, hold in (("switched", "0.3"), ("balanced", "0")):
        freq, ac = waveform.read_raw(folder / f"nf_{hold}_ac.raw")
        _, noise = waveform.read_raw_point(folder / f"nf_{hold}_noise.raw")
        outputs[state] = float(saved(noise, "onoise_spectrum")[0]) ** 2
        if state == "switched":
            held_gain = abs(saved(ac, "gain")[0])
            rf_loss = abs(saved(ac, "rfnode")[-1]) / abs(saved(ac, "rfnode")[0])
    # share of the lo period in which the differential lo lies inside the pair's steering range
    balanced_share = 2 / np.pi * np.arcsin(min(1.0, steering / (2 * LO_AT_QUAD)))
    circuit_noise = balanced_share * outputs["balanced"] + (1 - balanced_share) * outputs["switched"]
    conversion = 2 / np.pi * held_gain * rf_loss
    source_noise = 4 * BOLTZMANN * NOISE_TEMPERATURE * SOURCE_OHMS
    factor = 1 + circuit_noise / (2 * conversion**2 * source_noise)
    report("nf_dsb_db", 10 * np.log10(factor))
    report("nf_balanced_share", balanced_share)
    report("steering_range_v", steering)
    report("eta_rf", rf_loss)
    print("note: nf_dsb_db is an estimate from .noise at frozen lo states, not a periodic noise analysis")


def kick(folder):
    """Differential ringing after the kick deck's current kick into the outputs."""
    t, vectors = waveform.read_raw(folder / "kick.raw")
    start = float(saved(vectors, "par_tkick")[0])
    peak, ringing = measure.ring_down(t, saved(vectors, "out_dm"), start)
    report("kick_peak_mv", peak * 1e3)
    report("ring_ns", ringing * 1e9)


# the mode changes of the modeswitch deck, named by the mode that each one enters
MODE_CHANGES = (("narrow", "par_tnarrow"), ("wide", "par_twide"))


def modeswitch(folder):
    """Output common mode through each change of WIDE with the lo running.

    The common mode is averaged over whole lo periods, since the quad's commutation puts more
    than the 1% band of lo ripple on the outputs. Each change is judged up to the next one, or to
    the end of the run.
    """
    t, vectors = waveform.read_raw(folder / "modeswitch.raw")
    flo = float(saved(vectors, "par_flo")[0])
    common = (saved(vectors, "xdut.outp") + saved(vectors, "xdut.outn")) / 2
    times, common = measure.period_mean(t, common, 1 / flo)
    changes = [(mode, float(saved(vectors, name)[0])) for mode, name in MODE_CHANGES]
    if not times[0] < changes[0][1] < changes[1][1] < times[-1]:
        raise measure.MeasureError(
            f"the mode changes at {changes} s do not lie in order inside the data ({times[0]:g} to {times[-1]:g} s)"
        )
    # the lo period before the first change
    report("cm_start_v", float(np.interp(changes[0][1] - 1 / flo, times, common)))
    ends = [change for _, change in changes[1:]] + [times[-1]]
    for (mode, change), end in zip(changes, ends):
        # one lo period clear of the next change's edge
        span = (times >= change - 1 / flo) & (times <= end - 1 / flo)
        report(f"recovery_to_{mode}_ns", measure.recovery_time(times[span], common[span], change) * 1e9)
        after = span & (times >= change)
        report(f"least_cm_to_{mode}_v", float(np.min(common[after])))
        report(f"greatest_cm_to_{mode}_v", float(np.max(common[after])))
        report(f"cm_{mode}_v", float(common[span][-1]))


# drain currents of the budget deck, in the order of its quad and transconductor
QUAD_CURRENT = "i(@n.xdut.xcore.xquad.xm{}.nsg13_lv_nmos[ids])"
GM_CURRENT = "i(@n.xdut.xcore.xgm.xm{}.nsg13_lv_nmos[ids])"


def budget(folder):
    """Terms of the conversion gain from one transient of the whole mixer.

    switched_share is the rf current that reaches the quad over the transconductor's own rf
    current, switching the if current that leaves the quad over 2/pi of that rf current.
    """
    t, v = waveform.read_raw(folder / "budget.raw")
    tones = Conversion(t, v)
    quad = [saved(v, QUAD_CURRENT.format(k)) for k in range(1, 5)]
    gm = [saved(v, GM_CURRENT.format(k)) for k in range(1, 3)]
    frf = tones.flo + tones.fif
    gm_rf = abs(tones.tone(gm[0] - gm[1], frf))
    quad_rf = abs(tones.tone(quad[0] + quad[1] - quad[2] - quad[3], frf))
    quad_if = abs(tones.tone(quad[0] + quad[2] - quad[1] - quad[3], tones.fif))
    report("switched_share", quad_rf / gm_rf)
    report("switching", quad_if / (2 / np.pi * quad_rf))
    report("gm_rf_ms", gm_rf / abs(tones.rf_tone) * 1e3)
    report("conversion_db", tones.gain_db())

    held_freq, held = waveform.read_raw_point(folder / "budget_held.raw")
    ftest = float(saved(v, "par_ftest")[0])
    # the deck types the held run's frequency in its control block, so a changed ftest must show here
    if not math.isclose(abs(held_freq[0]), ftest, rel_tol=1e-6):
        raise measure.MeasureError(f"the held admittance is taken at {abs(held_freq[0]):g} Hz, the running tone at {ftest:g} Hz")
    swing = tones.tone(saved(v, "xdut.outp") - saved(v, "xdut.outn"), ftest)
    held_ms = float(saved(held, "g_held_ftest_ms")[0].real)
    through_ms = float(saved(held, "g_through_ms")[0].real)
    report("g_q_ms", quad_conductance_ms(swing, float(saved(v, "par_itest")[0]), held_ms, through_ms))


def quad_conductance_ms(swing, test_current, held_ms, through_ms):
    """The running quad's conductance per side: the running output admittance at the test tone, less
    the held one without its switch term. The test current flows into outp and out of outn, so each
    side sees half the differential swing."""
    if not (abs(swing) > 0 and math.isfinite(abs(swing))):
        raise measure.MeasureError(f"the differential swing at the test tone is {swing}")
    running = 2 * test_current / swing
    return running.real * 1e3 - (held_ms - through_ms)


BENCHES = {
    "budget": budget, "conv": conv, "ifac": ifac, "p1db": p1db, "psrr": psrr, "startup": startup, "loops": loops, "nf": nf,
    "kick": kick, "modeswitch": modeswitch,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m jacmix.post {{{'|'.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: the post script runs in a signoff run folder")
    BENCHES[argv[0]](Path(folder))


if __name__ == "__main__":
    main()
