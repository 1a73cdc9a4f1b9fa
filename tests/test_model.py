import dataclasses
import math

import numpy as np
import pytest

from jacmix import model, modelbench

# a load of the design's size, with every parasitic term removed
IDEAL = dict(
    gm=25e-3, share=0.8, ro=300.0, co=150e-15, gmp=20e-3, cgd=0.0, gmf=10e-3, cn=0.0,
    inductance=0.75e-9, inductor_loss=0.0, damping=math.inf, gate_capacitance=0.0,
    follower_gain=1.0, follower_pole=math.inf, follower_delay=0.0, follower_input=0.0,
    quad_conductance=0.0, quad_capacitance=0.0,
    switch_transconductance=15e-3, switch_conductance=3e-3, drain_conductance=0.0, drain_capacitance=0.0,
)

# the same with the terms that the bench measures
MEASURED = dict(
    IDEAL, cgd=40e-15, cn=80e-15, inductance=1.1e-9, inductor_loss=2.76, damping=285.0, gate_capacitance=240e-15,
    follower_gain=0.87, follower_pole=9.6e9, follower_delay=6e-12, follower_input=80e-15, co=170e-15,
    switch_transconductance=16e-3, switch_conductance=3.3e-3, drain_conductance=2.5e-3, drain_capacitance=130e-15,
)

BAND = np.logspace(8, 10, 41)


def test_cancelling_inductance_flattens_the_load():
    ideal = model.Parameters.from_mapping(IDEAL)
    assert model.cancelling_inductance(ideal) == pytest.approx(0.75e-9)
    assert np.abs(model.load_impedance(ideal, BAND)) == pytest.approx(np.full(len(BAND), 300.0), rel=1e-9)


def test_twice_the_inductance_brings_the_pole_back():
    doubled = model.Parameters.from_mapping({**IDEAL, "inductance": 1.5e-9})
    pole = 1 / (2 * math.pi * 300.0 * 150e-15)
    assert abs(model.load_impedance(doubled, 1e3)) == pytest.approx(300.0, rel=1e-6)
    assert abs(model.load_impedance(doubled, pole)) == pytest.approx(300.0 / math.sqrt(2), rel=1e-6)


def test_without_feedback_the_node_is_ro_and_co():
    narrow = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0})
    pole = 1 / (2 * math.pi * 300.0 * 150e-15)
    assert abs(model.load_impedance(narrow, pole)) == pytest.approx(300.0 / math.sqrt(2), rel=1e-6)


def test_conversion_gain_of_the_ideal_load():
    ideal = model.Parameters.from_mapping(IDEAL)
    expected = 0.8 * 2 / math.pi * 25e-3 * 300.0
    assert abs(model.if_response(ideal, 1e9)) == pytest.approx(expected, rel=1e-9)
    assert model.conversion_gain_db(ideal, 1e9) == pytest.approx(20 * math.log10(expected), abs=1e-9)


def test_the_running_quad_loads_the_output():
    loaded = model.Parameters.from_mapping({**IDEAL, "quad_conductance": 1 / 300.0})
    assert abs(model.if_response(loaded, 1e9)) == pytest.approx(0.8 * 2 / math.pi * 25e-3 * 150.0, rel=1e-9)


def test_without_the_drain_node_the_held_response_is_the_plain_pole():
    narrow = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0})
    pole = 1 / (2 * math.pi * 300.0 * 150e-15)
    assert abs(model.held_response(narrow, 1e3)) == pytest.approx(25e-3 * 300.0, rel=1e-6)
    assert abs(model.held_response(narrow, pole)) == pytest.approx(25e-3 * 300.0 / math.sqrt(2), rel=1e-6)
    assert model.switch_admittance(narrow, pole) == 0


def test_the_held_switch_divides_the_current_and_loads_the_output():
    # 15 mS of gm + gmb, 5 mS of gds and 5 mS at the drain node: the switch passes 20/25 of the
    # current and shows 5·5/25 = 1 mS at the output
    held = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0, "switch_conductance": 5e-3, "drain_conductance": 5e-3})
    assert model.switch_division(held, 1e3) == pytest.approx(0.8, rel=1e-9)
    assert model.switch_admittance(held, 1e3) == pytest.approx(1e-3, rel=1e-9)
    assert abs(model.held_response(held, 1e3)) == pytest.approx(25e-3 * 0.8 / (1 / 300.0 + 1e-3), rel=1e-6)
    # the running quad's terms do not enter the held state, nor the switch's the converting one
    loaded = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0, "switch_conductance": 5e-3, "drain_conductance": 5e-3,
                                            "quad_conductance": 1 / 300.0})
    assert model.held_response(loaded, 1e9) == model.held_response(held, 1e9)
    assert abs(model.if_response(loaded, 1e3)) == pytest.approx(0.8 * 2 / math.pi * 25e-3 * 150.0, rel=1e-6)


def test_a_triode_switch_puts_the_drain_capacitance_on_the_output():
    # gm + gmb of zero and 40 mS of gds: 100 fF behind 25 ohm, so by hand
    # H = gm·gds / ((gds + s·Cd)·(1/Ro + s·Co) + gds·s·Cd), and the output pole falls near
    # 1/(2·pi·300·250 fF)
    triode = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0, "switch_transconductance": 0.0, "switch_conductance": 40e-3,
                                            "drain_capacitance": 100e-15})
    pole = 1 / (2 * math.pi * 300.0 * 250e-15)
    s = 2j * math.pi * pole
    expected = 25e-3 * 40e-3 / ((40e-3 + s * 100e-15) * (1 / 300.0 + s * 150e-15) + 40e-3 * s * 100e-15)
    assert complex(model.held_response(triode, pole)) == pytest.approx(expected, rel=1e-9)
    assert abs(expected) == pytest.approx(25e-3 * 300.0 / math.sqrt(2), rel=1e-2)
    # a cascode (gm + gmb far above gds) hides the same node
    cascode = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0, "switch_transconductance": 40e-3, "switch_conductance": 1e-3,
                                             "drain_capacitance": 100e-15})
    assert abs(model.switch_admittance(cascode, 1e9)) < 0.03 * abs(model.switch_admittance(triode, 1e9))


def test_flatness_of_a_plain_pole_in_both_states():
    # 300 ohm and 150 fF put the pole at 3.537 GHz, so the response at 4 GHz is the worst departure
    narrow = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0})
    pole = 1 / (2 * math.pi * 300.0 * 150e-15)
    expected = 10 * math.log10(1 + (4e9 / pole) ** 2) - 10 * math.log10(1 + (0.5e9 / pole) ** 2)
    assert model.held_flatness_db(narrow) == pytest.approx(expected, rel=1e-9)
    # the running quad's 1/300 S halves Ro and doubles the pole
    loaded = model.Parameters.from_mapping({**IDEAL, "gmf": 0.0, "quad_conductance": 1 / 300.0})
    expected = 10 * math.log10(1 + (2e9 / pole) ** 2) - 10 * math.log10(1 + (0.25e9 / pole) ** 2)
    assert model.converting_flatness_db(loaded) == pytest.approx(expected, rel=1e-9)
    assert model.held_flatness_db(loaded) == pytest.approx(model.held_flatness_db(narrow), rel=1e-12)


def test_flatness_reads_a_peak_as_well_as_a_droop():
    # the gate node's capacitance turns the cancellation into a peak (0.3 pF) or, nearer its
    # resonance, into a droop that outweighs the peak (1 pF); the flatness is the larger departure
    ideal = model.Parameters.from_mapping(IDEAL)
    assert model.held_flatness_db(ideal) == pytest.approx(0.0, abs=1e-9)
    band = np.logspace(8, math.log10(4e9), 4001)
    for capacitance, peak_wins in ((0.3e-12, True), (1e-12, False)):
        shaped = model.Parameters.from_mapping({**IDEAL, "gate_capacitance": capacitance, "damping": 1e3})
        levels = model.held_gain_db(shaped, band) - model.held_gain_db(shaped, 0.5e9)
        assert (levels.max() > -levels.min()) == peak_wins
        assert levels.max() > 0.01 and levels.min() < -0.001
        assert model.held_flatness_db(shaped) == pytest.approx(max(levels.max(), -levels.min()), abs=1e-3)


def test_the_follower_lags_by_its_pole_and_delay():
    measured = model.Parameters.from_mapping(MEASURED)
    response = model.follower(measured, 9.6e9)
    assert abs(response) == pytest.approx(0.87 / math.sqrt(2), rel=1e-9)
    assert np.angle(response) == pytest.approx(-math.pi / 4 - 2 * math.pi * 9.6e9 * 6e-12, abs=1e-9)


def test_a_missing_parameter_is_named():
    values = dict(IDEAL)
    del values["gmp"]
    with pytest.raises(model.ModelError, match="missing model parameter gmp"):
        model.Parameters.from_mapping(values)


def test_a_parameter_that_is_not_a_number_fails():
    with pytest.raises(model.ModelError, match="ro is 'lots'"):
        model.Parameters.from_mapping({**IDEAL, "ro": "lots"})
    with pytest.raises(model.ModelError, match="gm is nan"):
        model.Parameters.from_mapping({**IDEAL, "gm": math.nan})
    with pytest.raises(model.ModelError, match="co is -1e-13, where it must be positive"):
        model.Parameters.from_mapping({**IDEAL, "co": -1e-13})
    with pytest.raises(model.ModelError, match="unknown model parameter beta"):
        model.Parameters.from_mapping({**IDEAL, "beta": 1.0})


def test_bad_switch_terms_fail():
    values = dict(IDEAL)
    del values["drain_capacitance"]
    with pytest.raises(model.ModelError, match="missing model parameter drain_capacitance"):
        model.Parameters.from_mapping(values)
    with pytest.raises(model.ModelError, match="switch_conductance is 0, where it must be positive"):
        model.Parameters.from_mapping({**IDEAL, "switch_conductance": 0.0})
    with pytest.raises(model.ModelError, match="drain_capacitance is -1e-13, where it must not be negative"):
        model.Parameters.from_mapping({**IDEAL, "drain_capacitance": -1e-13})
    with pytest.raises(model.ModelError, match="switch_transconductance is -0.001, where it must not be negative"):
        model.Parameters.from_mapping({**IDEAL, "switch_transconductance": -1e-3})
    with pytest.raises(model.ModelError, match="drain_conductance is 'open'"):
        model.Parameters.from_mapping({**IDEAL, "drain_conductance": "open"})


def test_compression_from_the_two_curves():
    # the transconductor gives 10% less current, the stack 5% less voltage
    transconductor = model.curve_drop_db(1.0, 2.0, 10.0, 18.0)
    stack = model.curve_drop_db(1.0, 300.0, 8.0, 2280.0)
    assert transconductor == pytest.approx(20 * math.log10(0.9))
    assert model.compression_db(transconductor, stack) == pytest.approx(-20 * math.log10(0.9 * 0.95))
    with pytest.raises(model.ModelError, match="large output amplitude is 0"):
        model.curve_drop_db(1.0, 2.0, 10.0, 0.0)


def test_lo_states_and_noise():
    assert model.balanced_share(0.7, 0.35) == pytest.approx(1.0)
    assert model.balanced_share(0.35, 0.35) == pytest.approx(1 / 3)
    assert model.lo_average(0.25, 4.0, 2.0, 0.0) == pytest.approx(0.25 * 2.0 + 0.75 * 2.0)
    source = 4 * model.BOLTZMANN * model.NOISE_TEMPERATURE * 100.0
    # circuit noise equal to the source's converted noise in both sidebands doubles the factor
    assert model.noise_factor(0.5, 2 * 4.0 * source, 2 * 4.0 * source, 2.0, 100.0) == pytest.approx(2.0)
    with pytest.raises(model.ModelError):
        model.balanced_share(0.0, 0.35)


# block results of a circuit made of the model's own terms, written as the bench's decks write them

def write_raw(path, freq, vectors):
    names = list(vectors)
    lines = ["Title: test", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(freq)}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for point, where in enumerate(freq):
        lines.append(f" {point}\t{where:.17g},0")
        lines += [f"\t{vectors[name][point].real:.17g},{vectors[name][point].imag:.17g}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def pair(positive, negative, value):
    return {f"v({positive})": value / 2, f"v({negative})": -value / 2}


def block_results(folder, true, drop=None):
    freq = np.logspace(7, math.log10(30e9), 141)
    s = 2j * np.pi * freq
    follower = model.follower(true, freq)
    # the held output node carries the switch, and the drain node follows the output through it
    switch = model.switch_admittance(true, freq)
    node = 1 / (1 / true.ro + s * true.co + s * true.follower_input * (1 - follower) + switch)
    through = true.switch_transconductance + true.switch_conductance
    drain_node = 1 / (through + model.drain_admittance(true, freq))
    open_gate = 1 / (1 / (true.inductor_loss + s * true.inductance) + 1 / true.damping + s * 100e-15)
    gate = model.gate_impedance(true, freq)
    out = 2 * node
    results = {
        "load_output": {**pair("outp", "outn", out), **pair("ifp", "ifn", follower * out),
                        **pair("gp", "gn", -(true.gmf + s * true.cn) * open_gate * follower * out),
                        **pair("xcore.gmp", "xcore.gmn", true.switch_conductance * drain_node * out)},
        "load_gate": pair("gp", "gn", 2 * open_gate),
        "load_lg": {**pair("outp", "outn", -(true.gmp - s * true.cgd) * node), **pair("lgp", "lgn", np.ones(len(freq)))},
        "load_rf": {**pair("outp", "outn", true.gm * model.switch_division(true, freq) * node * 0.9),
                    **pair("rfp", "rfn", np.full(len(freq), 0.9))},
        "gate": pair("xdut.gp", "xdut.gn", 2 * gate),
        "switch": {**pair("xdut.xcore.gmp", "xdut.xcore.gmn", 2 * drain_node), "i(vshort)": model.switch_division(true, freq)},
    }
    for name, vectors in results.items():
        if drop and drop[0] == name:
            vectors = {key: value for key, value in vectors.items() if key != drop[1]}
        write_raw(folder / f"{name}.raw", freq, vectors)


def test_the_bench_reads_back_the_terms_of_a_known_circuit(tmp_path):
    true = model.Parameters.from_mapping(MEASURED)
    block_results(tmp_path, true)
    terms, divider, _ = modelbench.small_signal_terms(tmp_path, true.inductance, true.inductor_loss)
    assert abs(divider[0]) == pytest.approx(0.9)
    for name in ("gm", "ro", "gmp", "gmf", "follower_gain", "switch_transconductance", "switch_conductance", "drain_conductance"):
        assert terms[name] == pytest.approx(getattr(true, name), rel=2e-3), name
    for name in ("co", "cgd", "cn", "damping", "gate_capacitance", "follower_pole", "follower_delay", "follower_input",
                 "drain_capacitance"):
        assert terms[name] == pytest.approx(getattr(true, name), rel=3e-2), name


def test_a_block_result_without_its_vector_fails(tmp_path):
    true = model.Parameters.from_mapping(MEASURED)
    block_results(tmp_path, true, drop=("load_output", "v(gp)"))
    with pytest.raises(model.ModelError, match=r"lacks v\(gp\)"):
        modelbench.small_signal_terms(tmp_path, true.inductance, true.inductor_loss)


def test_the_held_switch_is_not_counted_twice(tmp_path):
    # the same circuit with a heavier drain node: Ro and Co stay, and the fitted model gives back
    # the held response that the block results were made from
    heavy = model.Parameters.from_mapping({**MEASURED, "drain_conductance": 6e-3, "drain_capacitance": 300e-15})
    block_results(tmp_path, heavy)
    terms, _, _ = modelbench.small_signal_terms(tmp_path, heavy.inductance, heavy.inductor_loss)
    assert terms["ro"] == pytest.approx(300.0, rel=2e-3)
    assert terms["co"] == pytest.approx(170e-15, rel=3e-2)
    fitted = model.Parameters.from_mapping({**terms, "share": heavy.share, "quad_conductance": 0.0, "quad_capacitance": 0.0})
    in_band = np.logspace(8, math.log10(4e9), 33)
    assert model.held_gain_db(fitted, in_band) == pytest.approx(model.held_gain_db(heavy, in_band), abs=0.05)


def test_a_switch_result_without_its_current_fails(tmp_path):
    true = model.Parameters.from_mapping(MEASURED)
    block_results(tmp_path, true, drop=("switch", "i(vshort)"))
    with pytest.raises(Exception, match=r"i\(vshort\)"):
        modelbench.small_signal_terms(tmp_path, true.inductance, true.inductor_loss)


def test_a_garbled_block_result_fails(tmp_path):
    true = model.Parameters.from_mapping(MEASURED)
    block_results(tmp_path, true)
    text = (tmp_path / "gate.raw").read_text().splitlines()
    text[-3] = "\tgarbage"
    (tmp_path / "gate.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(Exception, match="non-numeric value 'garbage'"):
        modelbench.small_signal_terms(tmp_path, true.inductance, true.inductor_loss)


def test_a_follower_without_a_pole_fails(tmp_path):
    flat = model.Parameters.from_mapping({**MEASURED, "follower_pole": math.inf, "follower_delay": 0.0})
    block_results(tmp_path, flat)
    with pytest.raises(model.ModelError, match="shows no pole"):
        modelbench.small_signal_terms(tmp_path, flat.inductance, flat.inductor_loss)


def test_the_feedback_inductor_comes_from_the_top_level():
    inductance, loss = modelbench.feedback_inductor()
    assert inductance == pytest.approx(1.1e-9)
    assert loss == pytest.approx(2 * math.pi * 4e9 * 1.1e-9 / 10)


def test_a_deck_takes_the_header_the_cells_and_the_mode(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe deck\n.include ../ip/core.spice\n.param wide=1 fif=0.5g\nr1 a 0 1\n.end\n")
    text = modelbench.Simulator(tmp_path, "h.spice", "c.spice", 0).compose(deck, {"fif": "2e+09"})
    lines = text.splitlines()
    assert lines[:3] == ["probe deck", '.include "h.spice"', '.include "c.spice"']
    assert ".include ../ip/core.spice" not in lines
    assert lines[-2:] == [".param wide=0 fif=2e+09", ".end"]


def test_dataclass_fields_match_the_bench():
    names = {field.name for field in dataclasses.fields(model.Parameters)}
    assert set(modelbench.FOLLOWER_FREE) | {"follower_gain", "follower_pole", "follower_delay", "follower_input"} == names
