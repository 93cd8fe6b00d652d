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
