import pytest

from jacmix import tables

FIFS = ["0.5g", "2g", "4g"]
GAINS = {("1", "0.5g"): 6.59, ("1", "2g"): 6.1, ("1", "4g"): 5.2, ("0", "0.5g"): 7.4, ("0", "2g"): 4.9, ("0", "4g"): 1.2}


def write_values(path, gains):
    lines = ["row,where,value,unit,netlist"]
    for (wide, fif), gain in gains.items():
        lines.append(f"conversion_gain,tt wide={wide} fif={fif},{gain},dB,schematic")
        lines.append(f"conversion_gain_typ,tt wide={wide} fif={fif},{gain},dB,schematic")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def values(tmp_path, monkeypatch):
    path = tmp_path / "values.csv"
    monkeypatch.setattr(tables, "TYP", path)
    return path


def test_typ_judges_only_the_wide_run_at_half_a_gigahertz(values, tmp_path, capsys):
    # the narrow 4 GHz gain is below the row's 3 dB and must not be judged
    write_values(values, GAINS)
    tables.typ(FIFS, log=tmp_path / "typ.log")
    out = capsys.readouterr().out
    assert "status: met, conversion_gain_typ is 6.59 dB in wide mode at 0.5 GHz IF" in out
    assert out.splitlines()[2].split()[1:] == ["6.59dB", "6.10dB", "5.20dB"]
    assert out.splitlines()[3].split()[1:] == ["7.40dB", "4.90dB", "1.20dB"]


def test_typ_fails_a_missed_wide_gain(values, tmp_path, capsys):
    write_values(values, {**GAINS, ("1", "0.5g"): 2.5})
    with pytest.raises(SystemExit) as stop:
        tables.typ(FIFS, log=tmp_path / "typ.log")
    assert stop.value.code == 1
    assert "status: MISSED, conversion_gain_typ is 2.50 dB" in capsys.readouterr().out


def test_typ_fails_a_run_without_a_figure(values, tmp_path):
    gains = dict(GAINS)
    del gains[("0", "4g")]
    write_values(values, gains)
    log = tmp_path / "typ.log"
    log.write_text("conv tt wide=0 fif=4g: ngspice had not finished after 5 minutes\n")
    with pytest.raises(SystemExit, match="narrow mode at 4g(.|\n)*had not finished"):
        tables.typ(FIFS, log=log)


def test_typ_fails_without_values(values, tmp_path):
    with pytest.raises(SystemExit, match="wrote no figures"):
        tables.typ(FIFS, log=tmp_path / "typ.log")


def test_source_reads_the_cells_of_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "RUN", tmp_path)
    spec = {"figure": "psrr.rejection_db"}
    folder = tmp_path / "spec" / "psrr" / "tt_sample_9"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench psrr\n* core, extracted by the project\n")
    assert tables.source(spec, "tt sample 9", "schematic") == "core extracted"
    (folder / "cells.spice").write_text("* The cells of bench psrr\n.subckt core VDD VSS\n")
    assert tables.source(spec, "tt sample 9", "schematic") == "schematic"


def test_source_names_the_model_against_what_it_was_compared_with(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "RUN", tmp_path)
    folder = tmp_path / "spec" / "model" / "ss"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* core, extracted by the project\n")
    assert tables.source({"figure": "model.gain_error_db"}, "ss", "schematic") == "model against core extracted"
    (folder / "cells.spice").write_text(".subckt core VDD VSS\n")
    assert tables.source({"figure": "model.gain_error_db"}, "ss", "schematic") == "model against schematic"


def test_source_fails_without_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "RUN", tmp_path)
    with pytest.raises(SystemExit, match="does not exist"):
        tables.source({"figure": "conv.gain_db"}, "ss_cold", "schematic")
