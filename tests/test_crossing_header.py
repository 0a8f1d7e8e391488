import re

import pytest

import crossing_header
from crossing_header import HeaderError, case_header, header_text


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


def test_crossed_passives_take_their_own_files():
    text = case_header("ss_125C_1v71_rclow")
    files = includes(text)
    assert any(name.endswith("parameters_fet_ss.spice") for name in files)
    assert any(name.endswith("parameters_res_low.spice") for name in files)
    assert any(name.endswith("parameters_cap_low.spice") for name in files)
    assert any(name.endswith("rescap/res_low__cap_low__lin.spice") for name in files)
    assert not any("high" in name or "_ff" in name or "/ff" in name for name in files)
    assert re.search(r"^\.temp 125$", text, re.MULTILINE)
    assert re.search(r"^\.param vdd=1\.71$", text, re.MULTILINE)


def test_fast_cold_high_passives_are_not_swapped():
    text = case_header("ff_n40C_1v89_rchigh")
    files = includes(text)
    assert any(name.endswith("corners/ff.spice") for name in files)
    assert any(name.endswith("rescap/res_high__cap_high.spice") for name in files)
    assert not any("_low" in name or "/ss" in name for name in files)
    assert re.search(r"^\.temp -40$", text, re.MULTILINE)
    assert re.search(r"^\.param vdd=1\.89$", text, re.MULTILINE)


def test_typical_passives_use_the_kit_spelling():
    files = includes(header_text("tt", "nom", "nom", 27, 1.8))
    assert any(name.endswith("parameters_res_nom.spice") for name in files)
    assert any(name.endswith("rescap/res_typical__cap_typical.spice") for name in files)


def test_res_and_cap_are_set_apart():
    files = includes(header_text("tt", "high", "low", 27, 1.8))
    assert any(name.endswith("parameters_res_high.spice") for name in files)
    assert any(name.endswith("parameters_cap_low.spice") for name in files)
    assert any(name.endswith("rescap/res_high__cap_low.spice") for name in files)


@pytest.mark.parametrize("case", ["ss_n40C", "SS_N40C_1V71", "ss_125C_1v71", ""])
def test_wrong_case_name_fails(case):
    with pytest.raises(HeaderError):
        case_header(case)


@pytest.mark.parametrize("fet, res, cap", [("sss", "low", "low"), ("ss", "typical", "low"),
                                           ("ss", "low", "hi")])
def test_wrong_corner_fails(fet, res, cap):
    with pytest.raises(HeaderError):
        header_text(fet, res, cap, 27, 1.8)


@pytest.mark.parametrize("temp, vdd", [(-400, 1.71), (125, 17.1), (27, 0.0)])
def test_garbled_conditions_fail(temp, vdd):
    with pytest.raises(HeaderError):
        header_text("ss", "low", "low", temp, vdd)


def test_wrong_kit_fails():
    with pytest.raises(HeaderError):
        case_header("ff_125C_1v71", kit="nokit")


def test_missing_kit_files_fail(tmp_path):
    (tmp_path / "sky130A/libs.tech/combined").mkdir(parents=True)
    with pytest.raises(HeaderError):
        case_header("ff_125C_1v71", pdk_root=tmp_path)


def test_command_exits_non_zero_on_a_wrong_case(tmp_path):
    assert crossing_header.main(["ff_125C", str(tmp_path / "header.spice")]) != 0
    assert not (tmp_path / "header.spice").exists()


def test_command_writes_the_header(tmp_path):
    path = tmp_path / "header.spice"
    assert crossing_header.main(["ff_125C_1v71", str(path)]) == 0
    assert ".temp 125" in path.read_text()
