"""Small-signal and large-signal model of the mixer, per side of the differential circuit.

The output node holds Ro and Co, and the follower's input: its gate-source capacitance Cf
bootstrapped by the follower's own gain, which turns into a negative conductance as the follower
lags. In wide mode the feedback pair (gmf) and the Miller neutralization (Cn), both fed from the
follower's outputs, drive the gate node Zg: the feedback inductor L with its loss RL, the damping
resistor Rd and the node's own capacitance Cg. The loads turn the gate voltage back into output
current with gmp, and their gate-drain capacitance Cgd couples the two nodes both ways.

The quad has two states. Held switched, as in the ifac bench, each output sees its on-switch
(gms = gm + gmb, and gds) in series with the transconductor's drain node Yd, which holds the
transconductor's own output conductance Gd and the capacitance Cd of its drain, the quad's sources
and their wiring. The switch passes the share Dsw of the transconductor's current. With the LO
running, the quad instead adds its own output admittance Gq + s·Cq at the IF, and passes the
switched share of the RF current times 2/π.

    Zg(s)    = 1 / (1/(RL + s·L) + 1/Rd + s·Cg)
    Af(s)    = Af0 · exp(-s·τf) / (1 + s/ωf)
    Y(s)     = 1/Ro + s·Co + s·Cf·(1 - Af(s)) - (gmp - s·Cgd)·((gmf + s·Cn)·Af(s) - s·Cgd)·Zg(s)
    Yd(s)    = Gd + s·Cd
    Ysw(s)   = gds·Yd(s) / (gms + gds + Yd(s)) = 1 / (1/gds + (1 + gms/gds)/Yd(s))
    Dsw(s)   = (gms + gds) / (gms + gds + Yd(s))
    Hheld(s) = gm · Dsw(s) · Af(s) / (Y(s) + Ysw(s))
    H(s)     = share · 2/π · gm · Af(s) / (Y(s) + Gq + s·Cq)

With Zg = s·L, Af = 1 and no Cf, Cn or Cgd, L/Co = 1/(gmp·gmf) cancels the output pole and Y = 1/Ro.
Without the drain node (Gd = Cd = 0) the held switch neither loads the output nor divides the
current, so Hheld = gm·Af/Y.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE = 290.0


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    gm: float                   # S, each side, from the rf pins to the transconductor's drain current
    share: float                # switched share of the rf current, 2/pi excluded
    ro: float                   # ohm
    co: float                   # F
    gmp: float                  # S, pmos load
    cgd: float                  # F, pmos load gate to drain
    gmf: float                  # S, feedback pair; near 0 in narrow mode
    cn: float                   # F, net capacitive feedback to the gate node
    inductance: float           # H
    inductor_loss: float        # ohm in series with the inductance
    damping: float              # ohm across the inductor
    gate_capacitance: float     # F
    follower_gain: float
    follower_pole: float        # Hz
    follower_delay: float       # s
    follower_input: float       # F, gate to source
    quad_conductance: float     # S, running quad at the if
    quad_capacitance: float     # F
    switch_transconductance: float  # S, held on-switch's gm + gmb
    switch_conductance: float   # S, held on-switch's gds
    drain_conductance: float    # S, transconductor's gds at its drain node
    drain_capacitance: float    # F, transconductor's drain node: its drain, the quad's sources, wiring

    # parameters that must be positive, and those that must not be negative; the others may be
    # zero or of either sign
    POSITIVE = ("gm", "share", "ro", "co", "gmp", "inductance", "damping", "follower_gain", "follower_pole",
                "switch_conductance")
    NOT_NEGATIVE = ("switch_transconductance", "drain_conductance", "drain_capacitance")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"missing model parameter {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown model parameter {', '.join(unknown)}")
        checked = {}
        for name in names:
            try:
                value = float(values[name])
            except (TypeError, ValueError):
                raise ModelError(f"model parameter {name} is {values[name]!r}, not a number") from None
            if math.isnan(value) or (math.isinf(value) and name not in ("damping", "follower_pole")):
                raise ModelError(f"model parameter {name} is {value}")
            if name in cls.POSITIVE and value <= 0:
                raise ModelError(f"model parameter {name} is {value:g}, where it must be positive")
            if name in cls.NOT_NEGATIVE and value < 0:
                raise ModelError(f"model parameter {name} is {value:g}, where it must not be negative")
            checked[name] = value
        return cls(**checked)


def _s(freq):
    return 2j * np.pi * np.asarray(freq, dtype=float)


def gate_impedance(p, freq):
    s = _s(freq)
    return 1 / (1 / (p.inductor_loss + s * p.inductance) + 1 / p.damping + s * p.gate_capacitance)


def follower(p, freq):
    s = _s(freq)
    return p.follower_gain * np.exp(-s * p.follower_delay) / (1 + s / (2 * np.pi * p.follower_pole))


def load_admittance(p, freq):
    s = _s(freq)
    drive = (p.gmf + s * p.cn) * follower(p, freq) - s * p.cgd
    feedback = (p.gmp - s * p.cgd) * drive * gate_impedance(p, freq)
    bootstrap = s * p.follower_input * (1 - follower(p, freq))
    return 1 / p.ro + s * p.co + bootstrap - feedback


def load_impedance(p, freq):
    return 1 / load_admittance(p, freq)


def quad_admittance(p, freq):
    return p.quad_conductance + _s(freq) * p.quad_capacitance


def drain_admittance(p, freq):
    return p.drain_conductance + _s(freq) * p.drain_capacitance


def switch_admittance(p, freq):
    """The held on-switch in series with the transconductor's drain node, seen from the output."""
    drain = drain_admittance(p, freq)
    return p.switch_conductance * drain / (p.switch_transconductance + p.switch_conductance + drain)


def switch_division(p, freq):
    """Share of the transconductor's drain current that the held on-switch passes to the output."""
    through = p.switch_transconductance + p.switch_conductance
    return through / (through + drain_admittance(p, freq))


def held_response(p, freq):
    """IF output over rf voltage at the pins, both differential, with the quad held switched."""
    current = p.gm * switch_division(p, freq)
    return current * follower(p, freq) / (load_admittance(p, freq) + switch_admittance(p, freq))


def if_response(p, freq):
    """IF output over rf voltage at the pins, both differential, with the lo running."""
    return p.share * 2 / np.pi * p.gm * follower(p, freq) / (load_admittance(p, freq) + quad_admittance(p, freq))


def conversion_gain_db(p, freq):
    return 20 * np.log10(np.abs(if_response(p, freq)))


def held_gain_db(p, freq):
    return 20 * np.log10(np.abs(held_response(p, freq)))


FLATNESS_REFERENCE = 0.5e9
FLATNESS_BAND = (0.1e9, 4e9)


def flatness_db(response, p, points=801):
    """Largest departure of a response's magnitude from its 0.5 GHz value over 0.1 to 4 GHz, in dB."""
    low, high = FLATNESS_BAND
    band = np.logspace(math.log10(low), math.log10(high), points)
    levels = 20 * np.log10(np.abs(response(p, band)))
    reference = 20 * math.log10(abs(response(p, FLATNESS_REFERENCE)))
    departure = float(np.max(np.abs(levels - reference)))
    if not math.isfinite(departure):
        raise ModelError(f"the response has no finite flatness: {departure}")
    return departure


def held_flatness_db(p):
    return flatness_db(held_response, p)


def converting_flatness_db(p):
    return flatness_db(if_response, p)


def cancelling_inductance(p):
    """L that cancels the output pole with an ideal gate node and follower, and no Cn or Cgd."""
    return p.co / (p.gmp * p.gmf)


# large signal

def compression_db(transconductor_drop_db, stack_drop_db):
    """Gain lost at a large input, positive when compressed, from the transconductor's curve (rf
    current against the input) and the stack's (output voltage against the if current)."""
    return -(transconductor_drop_db + stack_drop_db)


def curve_drop_db(small_in, small_out, large_in, large_out):
    """Change of a large-signal curve's gain from its small-signal value, in dB."""
    for name, value in (("small input", small_in), ("small output", small_out), ("large input", large_in), ("large output", large_out)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} amplitude is {value}")
    return 20 * math.log10(large_out / small_out) - 20 * math.log10(large_in / small_in)


def if_current(p, rf_amplitude, drop_db=0.0):
    """IF current amplitude into each output for a differential rf amplitude at the pins."""
    return p.share / np.pi * p.gm * rf_amplitude * 10 ** (drop_db / 20)


# lo states

def balanced_share(steering_v, lo_amplitude_v):
    """Share of the lo period in which the differential lo at the quad lies inside its steering range."""
    if not (steering_v > 0 and lo_amplitude_v > 0):
        raise ModelError(f"steering range {steering_v} V or lo amplitude {lo_amplitude_v} V is not positive")
    return 2 / np.pi * math.asin(min(1.0, steering_v / (2 * lo_amplitude_v)))


def lo_average(share_balanced, switched_plus, balanced, switched_minus):
    """A baseband transfer averaged over the lo period from its frozen states."""
    return share_balanced * balanced + (1 - share_balanced) * (switched_plus + switched_minus) / 2


# noise

def noise_factor(share_balanced, noise_switched, noise_balanced, conversion, source_ohms):
    """DSB noise factor from the output noise power densities of the frozen states, an estimate:
    ngspice has no periodic noise analysis."""
    circuit = share_balanced * noise_balanced + (1 - share_balanced) * noise_switched
    source = 4 * BOLTZMANN * NOISE_TEMPERATURE * source_ohms
    return 1 + circuit / (2 * conversion**2 * source)
