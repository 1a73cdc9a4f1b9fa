import pytest

from jacmix import sweeps


def test_compression_point_between_points():
    # the gain falls 0.5 dB at -14 dBm and 1.5 dB at -10 dBm, so 1 dB is crossed at -12 dBm
    curve = [(-30.0, 7.0), (-20.0, 6.9), (-14.0, 6.5), (-10.0, 5.5), (-4.0, 3.0)]
    assert sweeps.input_p1db(curve) == pytest.approx(-12.0)
    assert sweeps.input_p1db(list(reversed(curve))) == pytest.approx(-12.0)


def test_compression_point_is_the_first_crossing():
    # a gain that recovers after its first 1 dB drop still compresses at the first crossing
    curve = [(-30.0, 7.0), (-20.0, 5.0), (-10.0, 6.8), (0.0, 4.0)]
    assert sweeps.input_p1db(curve) == pytest.approx(-25.0)


def test_no_compression_within_the_sweep():
    assert sweeps.input_p1db([(-30.0, 7.0), (-10.0, 6.8), (0.0, 6.5)]) is None


def test_a_sweep_without_its_small_signal_point_fails():
    with pytest.raises(sweeps.SweepError, match="no point at -30 dBm"):
        sweeps.input_p1db([(-24.0, 7.0), (-10.0, 5.0)])


def test_settings_of_a_run():
    assert sweeps.key(*sweeps.settings("tt fif=0.5g prf=-30.0")) == sweeps.key("tt", {"fif": "0.5g", "prf": "-30"})
    with pytest.raises(sweeps.SweepError):
        sweeps.settings("tt fif")


def test_a_sim_without_figures_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="wrote no figures"):
        sweeps.gains(tmp_path)


def test_if_given_in_ghz():
    assert sweeps.ghz("0.25g") == 0.25
    with pytest.raises(sweeps.SweepError):
        sweeps.ghz("250meg")
    with pytest.raises(sweeps.SweepError):
        sweeps.ghz("0.5")
