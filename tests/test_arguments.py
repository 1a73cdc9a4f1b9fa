import sys

import pytest

from jacmix import arguments


def fails(target, *assignments, match):
    with pytest.raises(arguments.ArgumentError, match=match):
        arguments.check(target, list(assignments))


def test_good_arguments_pass():
    arguments.check("block", ["BENCH=lobuf", "CORNER=ss_cold"])
    arguments.check("block", ["BENCH=conv", "CORNER=x_ff_hot_low"])


def test_typ_takes_ifs_in_gigahertz_within_the_range():
    arguments.check("typ", ["TYP_FIF=0.5g,2g,4g", "TYP_JOBS=2"])
    arguments.check("typ", ["TYP_FIF=0.1g,0.5g", "TYP_JOBS=1"])
    fails("typ", "TYP_FIF=abc", "TYP_JOBS=2", match="TYP_FIF 'abc' is no IF in GHz")
    fails("typ", "TYP_FIF=0.5g,500meg", "TYP_JOBS=2", match="'500meg' is no IF")
    fails("typ", "TYP_FIF=0.50g", "TYP_JOBS=2", match="'0.50g' is no IF")
    fails("typ", "TYP_FIF=", "TYP_JOBS=2", match="'' is no IF")
    fails("typ", "TYP_FIF=0.5g,5g", "TYP_JOBS=2", match="'5g' is outside the specification's IF range")
    fails("typ", "TYP_FIF=0.05g,0.5g", "TYP_JOBS=2", match="'0.05g' is outside")
    fails("typ", "TYP_FIF=0.5g,2g,0.5g", "TYP_JOBS=2", match="names an IF twice")


def test_typ_needs_the_judged_if():
    fails("typ", "TYP_FIF=2g,4g", "TYP_JOBS=2", match="lacks 0.5g")


def test_mode_and_corner():
    fails("block", "BENCH=lobuf", "CORNER=typical", match="CORNER 'typical' is no corner(.|\n)*tt, ss, ss_cold")
    fails("block", "BENCH=lobuf", "CORNER=tt,ss", match="CORNER 'tt,ss' is no corner")
    fails("block", "BENCH=lobuff", "CORNER=tt", match="BENCH 'lobuff' is no bench(.|\n)*lobuf")


def test_model_checks_mode_and_corner():
    arguments.mode("narrow")
    arguments.corner("x_ss_bcs_cold_low")
    fails("model", "MODE=Wide", "CORNER=tt", match="MODE 'Wide' is no mode")
    fails("model", "MODE=wide", "CORNER=sf", match="CORNER 'sf' is no corner")


def test_plotting_targets_need_matplotlib(monkeypatch):
    # a None entry makes every import of the module fail, as if it were not installed
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    for target, assignments in (("model", ["MODE=wide", "CORNER=tt"]), ("sweep-if", ["JOBS=2"]), ("p1db-full", ["JOBS=2"])):
        fails(target, *assignments, match="python3 -m pip install matplotlib")
    arguments.check("block", ["BENCH=lobuf", "CORNER=tt"])


def test_jobs_is_a_whole_number_of_cores(monkeypatch):
    monkeypatch.setattr(arguments.os, "cpu_count", lambda: 8)
    for good in ("1", "4", "8"):
        arguments.jobs(good)
    for target in ("sweep-if", "p1db-full"):
        for bad in ("0", "9", "-1", "2.5", "four", ""):
            fails(target, f"JOBS={bad}", match=f"JOBS '{bad}' is no number of workers")
    fails("typ", "TYP_FIF=0.5g", "TYP_JOBS=x", match="TYP_JOBS 'x'")


def test_an_unknown_target_or_a_missing_argument_fails():
    fails("sweep", "JOBS=2", match="no arguments are known")
    fails("block", "BENCH=lobuf", match="CORNER was not passed")


def test_main_stops_with_status_2_and_a_message(capsys):
    with pytest.raises(SystemExit) as stop:
        arguments.main(["typ", "TYP_FIF=abc", "TYP_JOBS=2"])
    assert stop.value.code == 2
    assert capsys.readouterr().err.startswith("make typ: TYP_FIF 'abc' is no IF in GHz")
    arguments.main(["block", "BENCH=lobuf", "CORNER=tt"])


def test_included_corners_and_benches_are_read(tmp_path, monkeypatch):
    monkeypatch.setattr(arguments, "ROOT", tmp_path)
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n')
    (tmp_path / "mixer.toml").write_text('include = "limits.toml"\n[[bench]]\nname = "conv"\n')
    (tmp_path / "outside.toml").write_text('include = ["mixer.toml"]\n[[corner]]\nname = "x_hot"\n[[bench]]\nname = "lobuf"\n')
    assert arguments.configuration(tmp_path / "outside.toml") == (["tt", "x_hot"], ["conv", "lobuf"])
