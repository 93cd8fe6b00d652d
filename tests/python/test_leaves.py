import subprocess
import tempfile

import pytest

from ladder_study import corners, leaves


def spec(kind="tg", wn=4, wp=8, ln=0.15, lp=0.18):
    return {"kind": kind, "wn": wn, "wp": wp, "ln": ln, "lp": lp}


# FINGERS
@pytest.mark.parametrize("width, count", [(0.42, 1), (2.0, 1), (2.01, 2), (4.0, 2), (4.01, 3),
                                          (6.0, 3), (64.0, 32)])
def test_fingers(width, count):
    assert leaves.fingers(width) == count


@pytest.mark.parametrize("width", [0, -1.0, float("nan"), float("inf"), "4"])
def test_fingers_bad_width(width):
    with pytest.raises(leaves.LeafError):
        leaves.fingers(width)


# JUNCTIONS
def test_junctions_of_two_fingers():
    parts = leaves.junctions(spec(wn=4, wp=8))
    nfet, pfet = parts["n"], parts["p"]
    assert (nfet["nf"], nfet["finger"]) == (2, 2.0)
    assert nfet["a"]["area"] == pytest.approx(2 * 2.0 * 0.29)
    assert nfet["y"]["area"] == pytest.approx(1 * 2.0 * 0.29)
    assert nfet["a"]["perim"] == pytest.approx(2 * 2 * 2.29)
    assert nfet["y"]["perim"] == pytest.approx(1 * 2 * 2.29)
    assert (pfet["nf"], pfet["a"]["stripes"], pfet["y"]["stripes"]) == (4, 3, 2)
    assert parts["wells"] == []


@pytest.mark.parametrize("width, stripes_a, stripes_y", [(1, 1, 1), (3, 2, 1), (6, 2, 2), (10, 3, 3)])
def test_stripes(width, stripes_a, stripes_y):
    nfet = leaves.junctions(spec(wn=width))["n"]
    assert (nfet["a"]["stripes"], nfet["y"]["stripes"]) == (stripes_a, stripes_y)
    assert nfet["finger"] * nfet["nf"] == pytest.approx(width)


def test_wells_by_kind():
    names = {kind: [(well["name"], well["model"].split("_")[-2], well["anode"], well["cathode"])
                    for well in leaves.junctions(spec(kind))["wells"]] for kind in leaves.KINDS}
    assert names["tg"] == []
    assert names["row"] == []
    assert names["nw"] == [("nwell_y", "ps2nw", "vss", "y")]
    assert names["iso"] == [("nwell_y", "ps2nw", "vss", "y"), ("pwell_y", "pw2dn", "y", "vdd")]
    assert names["sorted"] == [("pwell_a0", "pw2dn", "a0", "vdd"), ("nwell_a1", "ps2nw", "vss", "a1")]
    assert names["bulk"] == [("nwell_wb0", "ps2nw", "vss", "wb0"), ("nwell_wb1", "ps2nw", "vss", "wb1")]


# The sorted pair's wells are the area model's hole and n-well, by hand for
# 4/8 um: two 2 um fingers of 0.15 um give 1.17 um, a pair row 2.34 + 0.54 +
# 0.29 = 3.17 um, and the hole 0.34 um beyond it (3.85 x 2.68 um).
def test_sorted_wells_by_hand():
    pwell, nwell = leaves.junctions(spec("sorted", lp=0.15))["wells"]
    assert pwell["size"] == pytest.approx((3.17 + 0.68, 2.0 + 0.68))
    assert pwell["perim"] == pytest.approx(2 * (3.85 + 2.68))
    assert nwell["size"] == pytest.approx((2 * 2.05 + 0.83 + 0.36, 2.0 + 0.36))


def test_iso_pwell_grows_with_width():
    small = leaves.junctions(spec("iso", wn=1, wp=2))["wells"][1]
    large = leaves.junctions(spec("iso", wn=16, wp=32))["wells"][1]
    assert small["area"] == pytest.approx(small["size"][0] * small["size"][1])
    assert large["area"] > 4 * small["area"]


@pytest.mark.parametrize("bad, words", [
    (spec(kind="lvt"), "kind"),
    (spec(wn="4"), "wn must be a number"),
    (spec(lp=0.1), "below the least"),
    (spec(wp=float("nan")), "wp must be a number"),
    ({"kind": "tg", "wn": 4, "wp": 8, "ln": 0.15}, "lp must be a number"),
])
def test_bad_spec(bad, words):
    with pytest.raises(leaves.LeafError, match=words):
        leaves.junctions(bad)


def test_spec_name():
    assert leaves.spec_name(spec("iso", 16, 32, 0.15, 0.18)) == "iso_16_32_0.15_0.18"


# SUBCKT TEXT
def test_tg_subckt():
    text = leaves.mux2_subckt(spec(), "mux_tg")
    lines = text.splitlines()
    assert lines[0] == ".subckt mux_tg a0 a1 y s s_b vdd vss"
    assert lines[-1] == ".ends mux_tg"
    for index in (0, 1):
        assert (f"xn0_{index} a0 s_b y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29"
                in lines)
    for index in range(4):
        assert (f"xp1_{index} a1 s_b y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.435 as=0.29 pd=3.435"
                f" ps=2.29" in lines)
    assert not any(line.startswith(("xn0_2", "xp1_4")) for line in lines)
    assert " m=" not in text and "mult" not in text


# The kit bins its models by width, so a wide device is written as its
# drawn fingers, and their widths and junctions add up to the device's.
@pytest.mark.parametrize("width, count", [(1, 1), (2, 1), (2.5, 2), (16, 8)])
def test_fingers_add_up(width, count):
    lines = leaves.mux2_subckt(spec("tg", width, 2 * width, 0.15, 0.15), "mux").splitlines()
    fingers = [dict(item.split("=") for item in line.split()[6:]) for line in lines if line.startswith("xn0_")]
    assert len(fingers) == count
    device = leaves.junctions(spec("tg", width, 2 * width, 0.15, 0.15))["n"]
    assert sum(float(finger["w"]) for finger in fingers) == pytest.approx(width, rel=1e-5)
    assert max(float(finger["w"]) for finger in fingers) <= leaves.FINGER_MAX
    assert sum(float(finger["ad"]) for finger in fingers) == pytest.approx(device["a"]["area"], rel=1e-5)
    assert sum(float(finger["ps"]) for finger in fingers) == pytest.approx(device["y"]["perim"], rel=1e-5)


def test_bulk_subckt_ties():
    lines = leaves.mux2_subckt(spec("bulk"), "mux_bulk").splitlines()
    ties = [line.split()[:5] for line in lines if line.startswith("xt")]
    assert ties == [["xt0y_0", "wb0", "s", "y", "vdd"], ["xt0v_0", "wb0", "s_b", "vdd", "vdd"],
                    ["xt1y_0", "wb1", "s_b", "y", "vdd"], ["xt1v_0", "wb1", "s", "vdd", "vdd"]]
    assert all("w=0.42 l=0.5" in line for line in lines if line.startswith("xt"))


def test_iso_bodies_at_y():
    lines = leaves.mux2_subckt(spec("iso"), "mux_iso").splitlines()
    assert all(line.split()[4] == "y" for line in lines if line.startswith(("xn", "xp")))


def test_row_wells_are_ports():
    lines = leaves.mux2_subckt(spec("row"), "mux_row").splitlines()
    assert lines[0] == ".subckt mux_row a0 a1 y s s_b vdd vss pw nw"
    bodies = {line.split()[0][:2]: line.split()[4] for line in lines if line.startswith(("xn", "xp"))}
    assert bodies == {"xn": "pw", "xp": "nw"}
    assert not any(line.startswith("d_") for line in lines)


def test_sorted_bodies_on_its_inputs():
    lines = leaves.mux2_subckt(spec("sorted"), "mux_sorted").splitlines()
    assert lines[0] == ".subckt mux_sorted a0 a1 y s s_b vdd vss"
    assert {line.split()[4] for line in lines if line.startswith("xn")} == {"a0"}
    assert {line.split()[4] for line in lines if line.startswith("xp")} == {"a1"}


def test_wells_use_the_kit_models():
    text = leaves.mux2_subckt(spec("iso"), "mux_iso")
    assert [line.split()[0] for line in text.splitlines() if line.startswith(".subckt")] == [".subckt"]
    assert "d_pwell_y y vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=" in text
    assert "d_nwell_y vss y sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=" in text
    assert ".model" not in text and "ps2dn" not in text


# Through the kit's own diodes, with their tiny rs, the iso leaf showed about
# 1 uA of false current at y; its true leak at tt is some femtoamps.
def test_iso_leaf_in_ngspice():
    deck = ["Iso leaf at mid-rail", *corners.header("tt"), ".option gmin=1e-15",
            leaves.mux2_subckt(spec("iso", lp=0.15), "leaf"),
            "vdd vdd 0 1.62", "va0 a0 0 0.81", "va1 a1 0 0.8163", "vy y 0 0.81",
            "x1 a0 a1 y 0 vdd vdd 0 leaf",
            ".control", "set num_threads=1", "op", "print i(vy) i(va1)", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="leaf.") as folder:
        result = subprocess.run(["ngspice", "-b"], input="\n".join(deck) + "\n", capture_output=True,
                                text=True, check=True, cwd=folder)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("i("))
    assert sorted(values) == ["i(va1)", "i(vy)"]
    assert abs(float(values["i(vy)"])) < 1e-12
    assert abs(float(values["i(va1)"])) < 1e-12


def test_bad_name():
    with pytest.raises(leaves.LeafError):
        leaves.mux2_subckt(spec(), "mux tg")
