from pathlib import Path

import pytest

from jacmix import pexmerge

CASE = Path(__file__).resolve().parent / "cases" / "pex_fingers.spice"


def devices(text):
    out = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13"):
            out[fields[0]] = (fields[1:6], dict(f.split("=") for f in fields[6:]))
    return out


def test_parallel_fingers_merge_into_one_device():
    text, before, after = pexmerge.merge(CASE.read_text())
    assert (before, after) == (5, 3)
    merged = devices(text)
    nets, params = merged["X0"]
    assert nets == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert params["ng"] == "3" and params["w"] == "6u" and params["l"] == "0.13u"
    assert params["ad"] == "1.14p" and params["ps"] == "7.14u"
    assert merged["X3"][0][1] == "H" and merged["X3"][1]["ng"] == "1"
    assert merged["X4"][0][4] == "sg13_lv_pmos"


def test_other_lines_are_kept():
    text, _, _ = pexmerge.merge(CASE.read_text())
    assert "X5 A B VSS rppd l=9.5u w=0.5u b=0" in text
    assert "C0 A VSS 1.5f" in text
    assert ".subckt cut A B G H VDD VSS" in text and ".ends cut" in text


def test_garbled_value_fails():
    with pytest.raises(pexmerge.MergeError, match="cannot read"):
        pexmerge.merge("X0 A G B VSS sg13_lv_nmos w=2x l=0.13u\n")


def test_missing_length_fails():
    with pytest.raises(pexmerge.MergeError, match="no l"):
        pexmerge.merge("X0 A G B VSS sg13_lv_nmos w=2u\n")


def test_missing_file_and_empty_netlist_fail(tmp_path):
    assert pexmerge.main(["pexmerge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert pexmerge.main(["pexmerge", str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
