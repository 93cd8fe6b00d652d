import pytest

from ladder_study import corners

NAMES = ["tt", "ss", "ff", "ss_cold", "ff_hot", "tt_cold", "ss_rlow", "ff_rhigh"]


# TABLE
def test_table():
    assert [entry["name"] for entry in corners.CORNERS] == NAMES
    for entry in corners.CORNERS:
        assert set(entry) == {"name", "process", "temp", "vdd", "res"}
    assert corners.corner("ff_hot") == {"name": "ff_hot", "process": "ff", "temp": 125.0,
                                        "vdd": 1.62, "res": "high"}


def test_unknown_corner():
    with pytest.raises(corners.CornerError, match="no study corner 'fs'"):
        corners.corner("fs")


def test_lsb():
    assert corners.lsb("tt") == pytest.approx(1.8 / 256)
    assert corners.lsb(corners.corner("ff")) == pytest.approx(1.98 / 256)


# MODEL HEADER
# A made-up kit holds the library and the two well diodes' multipliers and models.
def fake_kit(root, multipliers="+ sky130_fd_pr__model__parasitic__diode_{}__{}_mult = 1.25    ; Units\n", copies=1):
    library = root / corners.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    folder = root / corners.NGSPICE
    (folder / "corners" / "ss").mkdir(parents=True)
    (folder / "parasitics").mkdir()
    (folder / "corners" / "ss" / "nonfet.spice").write_text(
        ".param\n" + "".join(multipliers.format(junction, part) * copies for junction in corners.WELL_MODELS
                             for part in ("ajunction", "pjunction")))
    for model in corners.WELL_MODELS.values():
        (folder / "parasitics" / f"{model}.model.spice").write_text(f".model {model} d\n+ level = 3.0\n")
    return folder


def test_header(monkeypatch, tmp_path):
    folder = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    header = corners.header("ss_cold")
    assert header[0] == f".lib {tmp_path}/{corners.LIBRARY} ss"
    assert header[-1] == ".temp -40"
    assert ".param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 1.25" in header
    assert f".include {folder}/parasitics/{corners.WELL_MODELS['ps2nw']}.model.spice" in header
    assert len(header) == 2 + 3 * len(corners.WELL_MODELS)


@pytest.mark.parametrize("multipliers, copies, words", [
    ("", 1, "0 times"),
    ("+ sky130_fd_pr__model__parasitic__diode_{}__{}_mult = 1.2\n", 2, "2 times"),
    ("+ sky130_fd_pr__model__parasitic__diode_{}__{}_mult = big\n", 1, "not a number"),
])
def test_header_with_bad_multipliers(monkeypatch, tmp_path, multipliers, copies, words):
    fake_kit(tmp_path, multipliers, copies)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match=words):
        corners.header("ss")


def test_header_without_diode_model(monkeypatch, tmp_path):
    folder = fake_kit(tmp_path)
    (folder / "parasitics" / f"{corners.WELL_MODELS['pw2dn']}.model.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match="holds no diode model"):
        corners.header("ss")
    (folder / "parasitics" / f"{corners.WELL_MODELS['pw2dn']}.model.spice").unlink()
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.header("ss")


def test_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.header("tt")


def test_header_with_wrong_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match="does not exist"):
        corners.header("tt")


# UNIT RESISTOR
@pytest.mark.parametrize("name, ohms", [("tt", 506.57), ("ss", 600.26), ("ff", 426.48)])
def test_unit_ohm(name, ohms):
    assert corners.unit_ohm(name) == pytest.approx(ohms, abs=0.05)


def test_unit_follows_resistor_corner():
    # ff transistors with high resistors at 125 C hold the ss unit
    assert corners.unit_ohm("ff_hot") == pytest.approx(corners.unit_ohm("ss"), abs=1e-6)
    assert corners.unit_ohm("ss_rlow") < corners.unit_ohm("tt") < corners.unit_ohm("ss")


@pytest.mark.parametrize("text, words", [
    ("", "found 0"),
    ("unit_ohm = 5.0e+02\nunit_ohm = 5.0e+02\n", "found 2"),
    ("unit_ohm = nan\n", "is not finite"),
    ("unit_ohm = -5.0e+02\n", "not a positive resistance"),
    ("unit_ohm = 5.0e+0x\n", "not a number"),
])
def test_unit_output_garbled(text, words):
    with pytest.raises(corners.CornerError, match=words):
        corners.read_unit(text, "unit deck")


def test_unit_output():
    assert corners.read_unit("Note: x\nunit_ohm = 5.065688086207e+02\n", "unit deck") == 506.5688086207
