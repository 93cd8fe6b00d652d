import pytest

from ladder_study import area

TG = {"kind": "tg", "wn": 2.0, "wp": 2.0, "ln": 0.15, "lp": 0.15}


def spec(kind, wn=4.0, wp=8.0, ln=0.15, lp=0.18):
    return {"kind": kind, "wn": wn, "wp": wp, "ln": ln, "lp": lp}


def tree(lower, upper, count=1, split=4):
    return {"levels": [{"spec": lower, "count": count}] * split + [{"spec": upper, "count": count}] * (8 - split)}


# ONE DEVICE BY HAND
# 4 um in two 2 um fingers: 2 (0.15 + 0.29) + 0.29 = 1.17 um of diffusion,
# and 2 + 0.13 + 0.44 = 2.57 um of finger and poly.
def test_device_extent():
    x, y, finger = area.device(4.0, 0.15)
    assert (x, y, finger) == pytest.approx((1.17, 2.57, 2.0))
    assert area.device(4.2, 0.15)[2] == pytest.approx(1.4)


# Two 2 um devices and a tap in a row: 2 (0.73) + 2 (0.27) + 0.29 = 2.29 um,
# plus 0.27 um to the neighbours.  Height: two fingers, two gate heads, the
# 0.34 + 0.18 um between n-diffusion and p-diffusion and one poly spacing.
# The pfet's gate head is 0.485 um, the nfet's 0.44 um.
def test_tg_leaf_by_hand():
    width = 2 * 0.73 + 2 * 0.27 + 0.29 + 0.27
    height = 2.0 + 2.0 + 0.44 + 0.485 + 0.34 + 0.18 + 0.21
    assert area.area_um2(TG) == pytest.approx(width * height)


def test_islands_keep_the_deep_nwell_pitch():
    small = spec("iso", wn=0.42, wp=0.42)
    assert area.area_um2(small, "islands") >= (area.DNW_WIDTH + area.DNW_SPACE) ** 2


@pytest.mark.parametrize("size", [1.0, 4.0, 16.0])
def test_drawings_rank(size):
    leaf = dict(wn=size, wp=2 * size)
    assert area.area_um2(spec("tg", **leaf)) < area.area_um2(spec("nw", **leaf))
    assert area.area_um2(spec("nw", **leaf)) < area.area_um2(spec("iso", **leaf))
    assert area.area_um2(spec("iso", **leaf)) < area.area_um2(spec("iso", **leaf), "islands")


def test_bulk_counts_its_ties():
    assert area.area_um2(spec("bulk")) > area.area_um2(spec("tg"))


# TREES
def test_uniform_tree_is_255_leaves():
    assert area.tree_area_um2(tree(TG, TG)) == pytest.approx(255 * area.area_um2(TG))
    assert area.tree_area_um2(tree(TG, TG, count=3)) == pytest.approx(3 * 255 * area.area_um2(TG))
    assert area.local_tree_area_um2(tree(TG, TG)) == pytest.approx(15 * area.area_um2(TG))


def test_shared_deep_nwell_adds_its_border():
    iso = spec("iso")
    leaves = 16 * 15 * area.area_um2(iso) + 15 * area.area_um2(TG)
    total = area.tree_area_um2(tree(iso, TG))
    assert total > leaves
    assert area.tree_area_um2(tree(iso, TG), "islands") == pytest.approx(
        16 * 15 * area.area_um2(iso, "islands") + 15 * area.area_um2(TG))


def test_beside_row():
    result = area.beside_row(tree(TG, TG))
    assert result["band_um"] == pytest.approx(15 * area.area_um2(TG) / 7.87)
    assert result["row_ratio"] == pytest.approx(15 * area.area_um2(TG) / (7.87 * 116.0))


# BAD INPUT
@pytest.mark.parametrize("bad", [{"kind": "tg"}, spec("tg", wn=0.0), spec("tg", wn=float("nan")),
                                 spec("lvt"), "tg"])
def test_bad_spec_raises(bad):
    with pytest.raises(area.AreaError):
        area.area_um2(bad)


def test_bad_drawing_and_count_raise():
    with pytest.raises(area.AreaError):
        area.area_um2(spec("iso"), "rings")
    with pytest.raises(area.AreaError):
        area.tree_area_um2(tree(TG, TG, count=0))
    with pytest.raises(area.AreaError):
        area.tree_area_um2({"levels": [{"spec": TG, "count": 1}] * 7})


# BODY-FREE LEAVES
# A 4/8 um row tree at L 0.15: an n pair is 2 (1.17) + 0.54 + 0.29 = 3.17 um,
# pitched 3.44 um; its strip pitch 2 + 0.13 + 0.44 + 0.21 = 2.78 um, and two
# strips fit the 7.03 um between holes (2 x 2.78 - 0.21 + 0.68 = 6.03 um).
# The pfet pair (four 2 um fingers) is 2 (2.05) + 0.83 = 4.93 um, pitched 5.2
# um, strip pitch 2.825 um, and two strips fit the 6.6 um between n-wells.
def test_local_wells_by_hand():
    row = spec("row", lp=0.15)
    choice = tree(row, spec("sorted"))
    wells = area.local_wells(choice)
    n_length = 15 * 3.44 / 2 - 0.27
    p_length = 15 * 5.2 / 2 - 0.27
    assert wells["pwell"] == pytest.approx((n_length + 0.68, 2 * 2.78 - 0.21 + 0.68))
    assert wells["nwell"] == pytest.approx((p_length + 0.36, 2 * 2.825 - 0.21 + 0.36))
    band = wells["pwell"][0] + 2 * 1.03 + 0.4 + 4.5 + wells["nwell"][0] + 1.27 / 2
    assert wells["band_um"] == pytest.approx(band)
    assert area.local_tree_area_um2(choice) == pytest.approx(band * area.ROW_HEIGHT)


def test_local_wells_count_parallel_leaves():
    one = area.local_wells(tree(spec("row"), spec("sorted")))
    two = area.local_wells(tree(spec("row"), spec("sorted"), count=2))
    assert two["pwell"][0] > 1.9 * one["pwell"][0]
    assert two["pwell"][1] == pytest.approx(one["pwell"][1])


def test_local_wells_only_with_row_leaves():
    assert area.local_wells(tree(TG, spec("sorted"))) is None
    mixed = tree(spec("row"), TG, split=2)
    assert area.local_tree_area_um2(mixed) > area.local_wells(mixed)["band_um"] * area.ROW_HEIGHT


# Fingers stop at 2 um, so only a row pitch under one strip can fail.
def test_row_pitch_under_one_strip_fails(monkeypatch):
    monkeypatch.setattr(area, "ROW_HEIGHT", 3.5)
    with pytest.raises(area.AreaError, match="does not fit"):
        area.local_wells(tree(spec("row"), spec("sorted")))


def test_sorted_pair_as_an_iso_pair():
    assert area.area_um2(spec("sorted")) == pytest.approx(area.area_um2(spec("iso")))
    hole, well = area.sorted_wells(spec("sorted", lp=0.15))
    assert hole == pytest.approx((3.17 + 0.68, 2.0 + 0.68))
    assert well == pytest.approx((4.93 + 0.36, 2.0 + 0.36))
