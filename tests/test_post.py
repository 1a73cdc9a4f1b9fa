import math

import numpy as np
import pytest

from jacmix import measure, netlist, post, waveform
from jacmix.netlist import NetlistError
from jacmix.waveform import WaveformError


def write_raw(path, names, rows, complex_values=False, plot="Transient Analysis"):
    lines = [
        "Title: test",
        f"Plotname: {plot}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        for column, value in enumerate(row):
            value = complex(value) if complex_values else float(value)
            text = f"{value.real!r},{value.imag!r}" if complex_values else repr(value)
            lines.append(f" {point}\t{text}" if column == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


# raw files

def test_raw_real(tmp_path):
    write_raw(tmp_path / "t.raw", ["time", "v(a)", "i(vdd)"], [[0.0, 1.5, -2e-3], [1e-12, 1.25, -3e-3], [2e-12, 1.0, -4e-3]])
    scale, vectors = waveform.read_raw(tmp_path / "t.raw")
    assert scale.tolist() == [0.0, 1e-12, 2e-12]
    assert vectors["v(a)"].tolist() == [1.5, 1.25, 1.0]
    assert vectors["i(vdd)"][2] == -4e-3


def test_raw_complex(tmp_path):
    write_raw(tmp_path / "a.raw", ["frequency", "response"], [[1e6 + 0j, 2 - 1j], [1e7 + 0j, -0.5 + 3j]], complex_values=True)
    scale, vectors = waveform.read_raw(tmp_path / "a.raw")
    assert scale.tolist() == [1e6, 1e7]
    assert vectors["response"][1] == -0.5 + 3j


def test_raw_single_point(tmp_path):
    write_raw(tmp_path / "op.raw", ["frequency", "onoise_spectrum"], [[5e8, 3e-9]])
    _, vectors = waveform.read_raw_point(tmp_path / "op.raw")
    assert vectors["onoise_spectrum"][0] == 3e-9
    with pytest.raises(WaveformError):
        waveform.read_raw(tmp_path / "op.raw")


def test_raw_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read_raw(tmp_path / "none.raw")


def test_raw_short_values(tmp_path):
    write_raw(tmp_path / "t.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]])
    text = (tmp_path / "t.raw").read_text().rstrip().splitlines()
    (tmp_path / "t.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(WaveformError, match="values where"):
        waveform.read_raw(tmp_path / "t.raw")


def test_raw_garbled_value(tmp_path):
    write_raw(tmp_path / "t.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]])
    (tmp_path / "t.raw").write_text((tmp_path / "t.raw").read_text().replace("2.0", "2.0x"))
    with pytest.raises(WaveformError, match="non-numeric"):
        waveform.read_raw(tmp_path / "t.raw")


def test_raw_binary_header(tmp_path):
    (tmp_path / "b.raw").write_text("Title: x\nPlotname: y\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nBinary:\n")
    with pytest.raises(WaveformError, match="ascii"):
        waveform.read_raw(tmp_path / "b.raw")


def test_raw_nan(tmp_path):
    write_raw(tmp_path / "t.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, float("nan")]])
    with pytest.raises(WaveformError, match="NaN"):
        waveform.read_raw(tmp_path / "t.raw")


# netlist

DECK = """\
test deck
.include blocks.spice
.param w=1u
vdd vdd 0 1.2
xtop vdd 0 in out pair
.control
xignored a b c d sg13_lv_nmos
.endc
.end
"""

BLOCKS = """\
.subckt half VDD VSS G D
* a comment
xm1 D G VSS VSS sg13_lv_nmos w=2u
+ l=0.13u ng=1
xm2 D G VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends half
.subckt pair VDD VSS IN OUT
xa VDD VSS IN mid half
xb VDD VSS mid OUT half
r1 OUT VSS 1k
.ends pair
"""


def test_netlist_flattens_with_ngspice_names(tmp_path):
    (tmp_path / "blocks.spice").write_text(BLOCKS)
    (tmp_path / "deck.sp").write_text(DECK)
    devices = {device.name: device for device in netlist.mos_devices(tmp_path / "deck.sp")}
    assert sorted(devices) == ["xtop.xa.xm1", "xtop.xa.xm2", "xtop.xb.xm1", "xtop.xb.xm2"]
    first = devices["xtop.xa.xm1"]
    assert (first.drain, first.gate, first.source, first.bulk) == ("xtop.mid", "in", "0", "0")
    assert devices["xtop.xb.xm2"].source == "vdd"
    assert devices["xtop.xb.xm1"].drain == "out"


def test_netlist_port_count(tmp_path):
    (tmp_path / "blocks.spice").write_text(BLOCKS)
    (tmp_path / "deck.sp").write_text(DECK.replace("xtop vdd 0 in out pair", "xtop vdd 0 in pair"))
    with pytest.raises(NetlistError, match="ports"):
        netlist.mos_devices(tmp_path / "deck.sp")


def test_netlist_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(NetlistError, match="cannot read"):
        netlist.mos_devices(tmp_path / "deck.sp")


def test_netlist_unclosed_subcircuit(tmp_path):
    (tmp_path / "blocks.spice").write_text(BLOCKS.replace(".ends pair\n", ""))
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(NetlistError, match="never closed"):
        netlist.mos_devices(tmp_path / "deck.sp")


# device stress

def test_stress_finds_the_largest_gate_voltage(tmp_path):
    (tmp_path / "blocks.spice").write_text(BLOCKS)
    (tmp_path / "run.sp").write_text(DECK)
    t = np.arange(3) * 1e-12
    vectors = {"v(vdd)": np.full(3, 1.2), "v(in)": np.array([0.0, 1.7, 0.2]), "v(xtop.mid)": np.full(3, 0.5), "v(out)": np.full(3, 0.6)}
    (gate, gate_label), (junction, junction_label) = post.stress(tmp_path, t, vectors)
    assert gate == pytest.approx(1.7)
    assert gate_label == "xtop.xa.xm1 gate-source"
    # in at 0 against the pmos bulk at vdd is 1.2, below 1.7; the largest junction is vdd against out
    assert junction == pytest.approx(0.7)


# return ratio by double injection

def test_double_injection_gives_the_return_ratio(tmp_path):
    # a loop cut between a driver of admittance y1 and transconductance g and a load of admittance y2,
    # whose return ratio is g / (y1 + y2), written as the two probe runs of the loops deck would
    freq = np.logspace(6, 11, 200)
    y1 = 1e-3 + 2j * np.pi * freq * 50e-15
    y2 = 0.5e-3 + 2j * np.pi * freq * 200e-15
    g = 3e-3 * np.exp(-2j * np.pi * freq * 5e-12)
    total = y1 + y2 + g
    voltage_p = (y2 + g) / total
    voltage_q = -y1 / total
    current = -(y1 + g) / total
    stem = "loops_1_0.3_-1"
    write_raw(tmp_path / f"{stem}_voltage.raw", ["frequency", "v(gp)", "v(lgp)"],
              [[f + 0j, p, q] for f, p, q in zip(freq, voltage_p, voltage_q)], complex_values=True)
    write_raw(tmp_path / f"{stem}_current.raw", ["frequency", "i(vprp)"],
              [[f + 0j, i] for f, i in zip(freq, current)], complex_values=True)
    _, ratio = post.return_ratio(tmp_path, "wide", "switched", "dm")
    assert ratio == pytest.approx(g / (y1 + y2), rel=1e-9)


# start-up

def test_startup_refuses_a_zero_current_operating_point(tmp_path, monkeypatch):
    names = ["v(v-sweep)"] + list(post.BIAS_LINES.values())
    write_raw(tmp_path / "startup_op.raw", names, [[0.0] + [1e-9] * len(post.BIAS_LINES)])
    t = np.linspace(0, 1.4e-6, 50)
    rows = [[time, 1e-6] + [50e-6] * len(post.BIAS_LINES) for time in t]
    write_raw(tmp_path / "startup_tran.raw", ["time", "v(par_tramp)"] + list(post.BIAS_LINES.values()), rows)
    with pytest.raises(measure.MeasureError, match="zero-current state"):
        post.startup(tmp_path)


def test_startup_settle_figure(tmp_path, capsys):
    lines = list(post.BIAS_LINES.values())
    write_raw(tmp_path / "startup_op.raw", ["v(v-sweep)"] + lines, [[0.0] + [50e-6] * len(lines)])
    t = np.linspace(0, 1.4e-6, 1401)
    # every line reaches 50 uA with a 10 ns time constant after the ramp, so it enters 1% at 1 us + 46 ns
    level = np.where(t < 1e-6, 0.0, 50e-6 * (1 - np.exp(-(t - 1e-6) / 10e-9)))
    rows = [[time, 1e-6] + [value] * len(lines) for time, value in zip(t, level)]
    write_raw(tmp_path / "startup_tran.raw", ["time", "v(par_tramp)"] + lines, rows)
    post.startup(tmp_path)
    printed = capsys.readouterr().out
    settle = float(printed.split("settle_ns = ")[1].split()[0])
    assert settle == pytest.approx(10 * math.log(100), abs=0.6)


def test_netlist_unknown_subcircuit(tmp_path):
    (tmp_path / "blocks.spice").write_text(BLOCKS.replace("r1 OUT VSS 1k", "xr OUT VSS mystery"))
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(NetlistError, match="mystery"):
        netlist.mos_devices(tmp_path / "deck.sp")


# mode change and kick

def modeswitch_raw(path, first, second, names=None):
    # a wide-mode common mode of 0.70 V, then each change steps it by its own amount and it decays
    # with 2 ns towards 0.68 V (narrow) and 0.70 V (wide), under 40 mV of lo ripple at 2·flo
    flo, tnarrow, twide = 24e9, 10e-9, 40e-9
    t = np.arange(int(70e-9 * 10 * flo) + 1) / (10 * flo)
    common = np.where(t < tnarrow, 0.70, 0.68 + first * np.exp(-(t - tnarrow) / 2e-9))
    common = np.where(t < twide, common, 0.70 + second * np.exp(-(t - twide) / 2e-9))
    ripple = 0.02 * np.cos(2 * np.pi * 2 * flo * t)
    columns = {"time": t, "v(xdut.outp)": common + ripple + 0.1, "v(xdut.outn)": common + ripple - 0.1,
               "v(par_flo)": np.full(len(t), flo), "v(par_tnarrow)": np.full(len(t), tnarrow),
               "v(par_twide)": np.full(len(t), twide)}
    names = names or list(columns)
    write_raw(path, names, np.column_stack([columns[name] for name in names]))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("first, second", [(-0.25, 0.2), (0.2, -0.25)], ids=["dip then overshoot", "overshoot then dip"])
def test_modeswitch_figures_follow_each_change(tmp_path, capsys, first, second):
    modeswitch_raw(tmp_path / "modeswitch.raw", first, second)
    post.modeswitch(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["cm_start_v"] == pytest.approx(0.70, abs=1e-6)
    assert printed["cm_narrow_v"] == pytest.approx(0.68, abs=1e-6)
    assert printed["cm_wide_v"] == pytest.approx(0.70, abs=1e-6)
    # 1% of the final value is 6.8 mV after the first change and 7 mV after the second
    assert printed["recovery_to_narrow_ns"] == pytest.approx(2 * math.log(abs(first) / 0.0068), abs=0.02)
    assert printed["recovery_to_wide_ns"] == pytest.approx(2 * math.log(abs(second) / 0.007), abs=0.02)
    # the period mean rounds the step's edge over one lo period, 42 ps of a 2 ns decay
    assert printed["least_cm_to_narrow_v"] == pytest.approx(min(0.68, 0.68 + first), abs=0.01)
    assert printed["greatest_cm_to_narrow_v"] == pytest.approx(max(0.68, 0.68 + first), abs=0.01)
    assert printed["least_cm_to_wide_v"] == pytest.approx(min(0.70, 0.70 + second), abs=0.01)
    assert printed["greatest_cm_to_wide_v"] == pytest.approx(max(0.70, 0.70 + second), abs=0.01)


def test_modeswitch_needs_its_change_times(tmp_path):
    modeswitch_raw(tmp_path / "modeswitch.raw", -0.25, 0.2,
                   names=["time", "v(xdut.outp)", "v(xdut.outn)", "v(par_flo)", "v(par_tnarrow)"])
    with pytest.raises(measure.MeasureError, match="par_twide"):
        post.modeswitch(tmp_path)


def test_kick_figures(tmp_path, capsys):
    t = np.arange(8001) * 1e-12
    after = np.maximum(t - 5e-9, 0)
    out_dm = 0.002 + np.where(t > 5e-9, 0.2 * np.exp(-after / 0.1e-9) * np.sin(2 * np.pi * 20e9 * after), 0.0)
    write_raw(tmp_path / "kick.raw", ["time", "out_dm", "v(par_tkick)"], np.column_stack([t, out_dm, np.full(len(t), 5e-9)]))
    post.kick(tmp_path)
    printed = figures(capsys.readouterr().out)
    omega = 2 * np.pi * 20e9
    top = math.atan(omega * 0.1e-9) / omega
    first = 0.2 * math.exp(-top / 0.1e-9) * math.sin(omega * top)
    assert printed["kick_peak_mv"] == pytest.approx(first * 1e3, rel=1e-3)
    envelope = 0.1 * math.log(0.2 / (0.01 * first))
    assert envelope - 0.025 <= printed["ring_ns"] <= envelope


def test_kick_refuses_a_garbled_file(tmp_path):
    t = np.arange(101) * 1e-12
    write_raw(tmp_path / "kick.raw", ["time", "out_dm", "v(par_tkick)"], np.column_stack([t, 0 * t, np.full(len(t), 5e-11)]))
    (tmp_path / "kick.raw").write_text((tmp_path / "kick.raw").read_text().replace("5e-11", "5e-1x", 1))
    with pytest.raises(WaveformError, match="non-numeric"):
        post.kick(tmp_path)


# signal-path headroom at -12 dBm

def headroom_vectors(t, **changes):
    lo = np.sin(2 * np.pi * 24e9 * t)
    vectors = {
        "v(vdd)": np.full(len(t), 1.14),
        "v(xdut.xcore.gmp)": 0.30 + 0.02 * lo,
        "v(xdut.xcore.gmn)": 0.32 - 0.02 * lo,
        "v(xdut.outp)": 0.70 + 0.20 * np.sin(2 * np.pi * 0.5e9 * t),
        "v(xdut.outn)": 0.70 - 0.20 * np.sin(2 * np.pi * 0.5e9 * t),
        "v(xdut.loqp)": 0.90 + 0.30 * lo,
        "v(xdut.loqn)": 0.90 - 0.30 * lo,
    }
    vectors.update(changes)
    return vectors


def test_headroom_known_answer():
    t = np.arange(0, 2e-9, 1e-12)
    (drain, drain_v), (switch, switch_v), (load, load_v) = post.headroom(t, headroom_vectors(t))
    assert (drain, drain_v) == ("gmp", pytest.approx(0.28, abs=1e-3))
    # the gm nodes sit at 0.30 and 0.32 V at the crossings and an output dips to 0.50 V
    assert switch_v == pytest.approx(0.50 - 0.32, abs=2e-3)
    assert switch.endswith("gmn")
    assert load_v == pytest.approx(1.14 - 0.90, abs=1e-3)


def test_headroom_worst_in_either_order():
    t = np.arange(0, 2e-9, 1e-12)
    low = headroom_vectors(t, **{"v(xdut.xcore.gmn)": np.full(len(t), 0.25)})
    assert post.headroom(t, low)[0] == ("gmn", pytest.approx(0.25))
    low = headroom_vectors(t, **{"v(xdut.xcore.gmp)": np.full(len(t), 0.25), "v(xdut.xcore.gmn)": np.full(len(t), 0.40)})
    assert post.headroom(t, low)[0] == ("gmp", pytest.approx(0.25))


def test_headroom_needs_its_nodes_and_a_crossing():
    t = np.arange(0, 2e-9, 1e-12)
    vectors = headroom_vectors(t)
    del vectors["v(xdut.xcore.gmn)"]
    with pytest.raises(measure.MeasureError, match="gmn"):
        post.headroom(t, vectors)
    still = headroom_vectors(t, **{"v(xdut.loqp)": np.full(len(t), 1.0), "v(xdut.loqn)": np.full(len(t), 0.8)})
    with pytest.raises(measure.MeasureError, match="never crosses"):
        post.headroom(t, still)


def test_quad_conductance_known_answer():
    # 5 mS running per side gives a swing of 2 * 20 uA / 5 mS; the held 3 mS less its 0.5 mS switch term
    swing = 2 * 20e-6 / (5e-3 + 1e-3j)
    assert post.quad_conductance_ms(swing, 20e-6, 3.0, 0.5) == pytest.approx(2.5)
    assert post.quad_conductance_ms(swing, 20e-6, 0.5, 3.0) == pytest.approx(7.5)


def test_quad_conductance_refuses_no_swing():
    with pytest.raises(measure.MeasureError):
        post.quad_conductance_ms(0j, 20e-6, 3.0, 0.5)
