import json
import shutil

import pytest

from ladder_study import area, corners, wells

ROW = {"kind": "row", "wn": 4.0, "wp": 8.0, "ln": 0.15, "lp": 0.15}
SORTED = {"kind": "sorted", "wn": 8.0, "wp": 16.0, "ln": 0.15, "lp": 0.25}
CHOICE = [{"spec": ROW, "count": 1}] * 4 + [{"spec": SORTED, "count": 1}] * 4


def printed(values):
    """ngspice print lines of the deck's vectors, from a function of (kind, junction, row, probe)."""
    lines = []
    for kind in ("i", "c"):
        for row in range(wells.ROWS):
            for junction in wells.JUNCTIONS:
                for probe in range(2):
                    lines.append(f"{kind}_t_{junction}_{row}_{probe} = {values(kind, junction, row, probe)!r}")
    return "\n".join(lines) + "\n"


# Probe p has area A and perimeter P_p, so a per-area a and per-perimeter b
# give a A + b P_p; the split returns a and b.
def by_geometry(per_area, per_perim):
    def values(kind, junction, row, probe):
        area_um2, perim_um = wells.GEOMETRIES[probe]
        scale = 1.0 if kind == "i" else 1e-3
        return scale * (per_area * area_um2 + per_perim * perim_um) * (1 + row)
    return values


def test_split_by_hand():
    table = wells.build_table("tt", printed(by_geometry(2e-15, 3e-16)))
    entry = table["rows"][4]
    assert entry["tap"] == 72
    assert entry["pw2dn"]["amps_um2"] == pytest.approx(5 * 2e-15, rel=1e-9, abs=0)
    assert entry["ps2nw"]["amps_um"] == pytest.approx(5 * 3e-16, rel=1e-9, abs=0)
    assert entry["ps2nw"]["farad_um2"] == pytest.approx(5 * 2e-18, rel=1e-9, abs=0)


@pytest.mark.parametrize("drop, words", [("i_t_pw2dn_3_1 =", "found 0"), ("c_t_ps2nw_15_0 =", "found 0")])
def test_missing_value_fails(drop, words):
    text = "\n".join(line for line in printed(by_geometry(1e-15, 1e-16)).splitlines() if not line.startswith(drop))
    with pytest.raises(wells.WellError, match=words):
        wells.build_table("tt", text)


def test_garbled_value_fails():
    text = printed(by_geometry(1e-15, 1e-16)).replace("i_t_ps2nw_2_0 = ", "i_t_ps2nw_2_0 = x")
    with pytest.raises(wells.WellError, match="not a number"):
        wells.build_table("tt", text)


def test_capacitance_must_be_positive():
    with pytest.raises(wells.WellError, match="no positive capacitance"):
        wells.build_table("tt", printed(by_geometry(-1e-15, 0.0)))


def test_table_round_trip_and_bad_tables(tmp_path):
    table = wells.build_table("ss", printed(by_geometry(1e-15, 1e-16)))
    wells.table_path(tmp_path, "ss").write_text(json.dumps(table))
    assert wells.read_table(tmp_path, "ss") == table
    with pytest.raises(wells.WellError, match="not the well table of tt"):
        shutil.copy(wells.table_path(tmp_path, "ss"), wells.table_path(tmp_path, "tt"))
        wells.read_table(tmp_path, "tt")
    table["rows"][3]["pw2dn"]["farad_um"] = "big"
    wells.table_path(tmp_path, "ss").write_text(json.dumps(table))
    with pytest.raises(wells.WellError, match="row 3 pw2dn needs finite"):
        wells.read_table(tmp_path, "ss")
    wells.table_path(tmp_path, "ss").write_text("{")
    with pytest.raises(wells.WellError, match="cannot read"):
        wells.read_table(tmp_path, "ss")


# The load of one local tree is both wells' area and perimeter times the
# table's coefficients, by hand from the area model's well sizes.
def test_local_load_by_hand():
    table = wells.build_table("tt", printed(by_geometry(2e-15, 3e-16)))
    drawn = area.local_wells(CHOICE)
    total = sum(2e-15 * x * y + 3e-16 * 2 * (x + y) for x, y in (drawn["pwell"], drawn["nwell"]))
    amps, farads = wells.local_load(CHOICE, table)
    assert amps[0] == pytest.approx(total, rel=1e-9, abs=0)
    assert amps[15] == pytest.approx(16 * total, rel=1e-9, abs=0)
    assert farads[1] == pytest.approx(2e-3 * total, rel=1e-9, abs=0)


def test_tree_without_row_leaves_has_no_well_load():
    table = wells.build_table("tt", printed(by_geometry(2e-15, 3e-16)))
    tg = [{"spec": dict(ROW, kind="tg"), "count": 1}] * 8
    assert wells.local_load(tg, table) == ([0.0] * 16, [0.0] * 16)


# TAP WIRING
def fake_tech(root, text):
    path = root / wells.TECH
    path.parent.mkdir(parents=True)
    path.write_text(text)
    (root / corners.LIBRARY).parent.mkdir(parents=True)
    (root / corners.LIBRARY).write_text("* models\n")


def test_metal2_coefficients_by_hand(monkeypatch, tmp_path):
    fake_tech(tmp_path, "drc\n defaultareacap allm2 metal2 99\nend\nextract\n style x\n"
                        " defaultsidewall    allm2 metal2      50\t0.3\n defaultareacap     allm2 metal2 17.5\n"
                        " defaultperimeter   allm2 metal2 37.76\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert wells.metal2_farad_per_um() == pytest.approx((17.5 * 0.14 + 2 * 37.76) * 1e-18, rel=1e-12, abs=0)


def test_metal2_coefficient_missing_fails(monkeypatch, tmp_path):
    fake_tech(tmp_path, "extract\n defaultareacap allm2 metal2 17.5\n defaultsidewall allm2 metal2 50 0.3\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(wells.WellError, match="no defaultperimeter"):
        wells.metal2_farad_per_um()


def test_wire_runs_half_the_row_and_half_the_band(monkeypatch):
    monkeypatch.setattr(wells, "metal2_farad_per_um", lambda: 1e-16)
    band = area.local_wells(CHOICE)["band_um"]
    assert wells.wire_farad(CHOICE) == pytest.approx((area.ROW_WIDTH + band) / 2 * 1e-16, rel=1e-12, abs=0)


# The kit's p-well junction at tt: cj 0.38945 fF/um^2 times the corner's
# 0.982, at tap 136 reverse-biased by 1.8 - 0.956 = 0.844 V, with pb 0.5876
# and mj 0.3398: 0.3824 (1 + 0.844 / 0.5876)^-0.3398 = 0.283 fF/um^2.
def test_kit_junction_against_hand(tmp_path):
    table = wells.simulate("tt")
    entry = table["rows"][8]
    assert entry["tap"] == 136
    assert entry["pw2dn"]["farad_um2"] == pytest.approx(0.283e-15, rel=0.03)
    # a reverse-biased junction draws current out of its n side
    assert entry["pw2dn"]["amps_um2"] > 0 and entry["ps2nw"]["amps_um2"] < 0


def test_tech_without_extract_section_fails(monkeypatch, tmp_path):
    fake_tech(tmp_path, "drc\n defaultareacap allm2 metal2 17.5\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(wells.WellError, match="no extract section"):
        wells.metal2_farad_per_um()


# Magic's sidewall coupling is its coefficient over the spacing plus its offset.
def test_sidewall_by_hand(monkeypatch, tmp_path):
    fake_tech(tmp_path, "extract\n defaultsidewall    allm1 metal1 44\t0.25\n defaultareacap     allm1 metal1 25.78\n"
                        " defaultperimeter   allm1 metal1 40.57\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    by_hand = (25.78 * 0.14 + 2 * 40.57 + 2 * 44 / (0.14 + 0.25)) * 1e-18
    assert wells.metal_farad_per_um(1, 0.14, 0.14) == pytest.approx(by_hand, rel=1e-12, abs=0)
    with pytest.raises(wells.WellError, match="no defaultareacap for metal2"):
        wells.metal_farad_per_um(2)
