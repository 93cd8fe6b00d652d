import re
import shutil

import numpy as np
import pytest

from ladder_study import decoder, leaves
from ladder_study.decoder import DecoderError, MeasureError

VDD = 1.8
NS = 1e-9
TG = {"kind": "tg", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}


def sizes(**changes):
    result = {"in_n": 1.0, "in_p": 2.0, "mid_n": 1.0, "mid_p": 2.0, "pass_n": 1.0, "pass_p": 2.0,
              "out_n": 5.0, "out_p": 8.0}
    result.update(changes)
    return result


# SUBCIRCUIT
def test_ports_and_fingers():
    text = decoder.dec_bit_subckt(sizes())
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt dec_bit d q q_b vdd vss"
    assert lines[-1] == ".ends dec_bit"
    assert " m=" not in text

    widths = {}
    for line in lines[1:-1]:
        words = line.split()
        assert words[5] in (leaves.NFET, leaves.PFET)
        values = dict(word.split("=") for word in words[6:])
        assert float(values["w"]) <= leaves.FINGER_MAX + 1e-9
        assert values["nf"] == "1"
        device = line.split("_")[0] + "_" + line.split("_")[1]
        widths[device] = widths.get(device, 0.0) + float(values["w"])
    assert widths == pytest.approx({"xn_in": 1, "xp_in": 2, "xn_pass": 1, "xp_pass": 2, "xn_mid": 1,
                                    "xp_mid": 2, "xn_q": 5, "xp_q": 8, "xn_qb": 5, "xp_qb": 8}, rel=1e-5)
    assert decoder.total_width(sizes()) == pytest.approx(35)


def test_junctions_follow_the_leaf_drawing():
    # three fingers of 5/3 um: two outer stripes to the rail, two to the output
    text = decoder.dec_bit_subckt(sizes(out_n=5.0))
    found = re.findall(r"^xn_q_\d+ q a vss vss \S+ w=(\S+) l=0.15 nf=1 ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)$",
                       text, re.M)
    assert len(found) == 3
    parts = leaves.device(5.0, 0.15)
    width, drain, source, drain_perim, source_perim = map(float, found[0])
    assert width == pytest.approx(5 / 3, rel=1e-5)
    assert drain * 3 == pytest.approx(parts["y"]["area"], rel=1e-5)
    assert source * 3 == pytest.approx(parts["a"]["area"], rel=1e-5)
    assert drain_perim * 3 == pytest.approx(parts["y"]["perim"], rel=1e-5)
    assert source_perim * 3 == pytest.approx(parts["a"]["perim"], rel=1e-5)


@pytest.mark.parametrize("bad", [{"out_n": 0.3}, {"out_p": float("nan")}, {"out_p": True}, {"extra": 1.0}])
def test_bad_sizes(bad):
    with pytest.raises(DecoderError):
        decoder.dec_bit_subckt(sizes(**bad))


def test_bench_ties_the_load_to_mid_rail():
    row = {"kind": "row", "wn": 2.0, "wp": 4.0, "ln": 0.15, "lp": 0.15}
    deck = decoder.bench_deck(sizes(), row, 2, 3, 1e-15, VDD, ["* no models"])
    loads = re.findall(r"^xload\d+_\d+ (.*) mux2_l0$", deck, re.M)
    assert loads == ["mid mid mid q q_b vdd_leaf 0 mid mid"] * 6
    wiring = re.findall(r"^cwire_(?:q|qb) (q|q_b) 0 (\S+)$", deck, re.M)
    assert [node for node, _ in wiring] == ["q", "q_b"]
    assert [float(value) for _, value in wiring] == pytest.approx([3e-15, 3e-15])
    assert "set num_threads=1" in deck


# SYNTHETIC WAVEFORMS
# Straight ramps: an edge starting at t0 and lasting ramp reaches 50 % at
# t0 + ramp / 2, and its 10-90 % edge is 0.8 ramp.
def ramp(times, edges, start_high=False):
    """Piecewise-straight waveform through (start, ramp) edges that alternate direction."""
    points, level = [(0.0, VDD if start_high else 0.0)], start_high
    for start, length in edges:
        points.append((start, VDD if level else 0.0))
        level = not level
        points.append((start + length, VDD if level else 0.0))
    points.append((times[-1], VDD if level else 0.0))
    return np.interp(times, *zip(*points))


def wave(q_rise=(1.0, 2.0), q_fall=(1.0, 2.0), qb_fall=(1.0, 2.0), qb_rise=(1.0, 2.0)):
    """D edges as the bench's, outputs given as (delay, ramp) in ns after D's 50 % crossings."""
    times = np.arange(0.0, decoder.STOP * NS + 1e-12, 1e-12)
    rise_mid = (decoder.RISE_AT + decoder.EDGE / 2) * NS
    fall_mid = (decoder.FALL_AT + decoder.EDGE / 2) * NS

    def edges(first, second):
        return [(rise_mid + (first[0] - first[1] / 2) * NS, first[1] * NS),
                (fall_mid + (second[0] - second[1] / 2) * NS, second[1] * NS)]

    d = ramp(times, [(decoder.RISE_AT * NS, decoder.EDGE * NS), (decoder.FALL_AT * NS, decoder.EDGE * NS)])
    return {"time": times, "d": d, "q": ramp(times, edges(q_rise, q_fall)),
            "q_b": ramp(times, edges(qb_fall, qb_rise), start_high=True), "idd": np.zeros_like(times)}


def summary(**edges):
    return decoder.worst(decoder.bench_figures(wave(**edges), VDD))


def test_straight_ramps():
    figures = decoder.bench_figures(wave(q_rise=(1.5, 2.0), qb_fall=(1.0, 1.0)), VDD)
    rise = figures["rise"]
    assert rise["delay_q"] == pytest.approx(1.5 * NS, abs=2e-12)
    assert rise["edge_q"] == pytest.approx(1.6 * NS, abs=2e-12)
    assert rise["delay_q_b"] == pytest.approx(1.0 * NS, abs=2e-12)
    assert rise["edge_q_b"] == pytest.approx(0.8 * NS, abs=2e-12)
    assert rise["both_low"] == pytest.approx(0.5 * NS, abs=2e-12)
    assert rise["both_high"] == 0.0
    assert figures["fall"]["both_high"] == figures["fall"]["both_low"] == 0.0


# 5.5 ns of delay and a 10-90 % edge of 4.45 or 4.55 ns
@pytest.mark.parametrize("ramp_ns, good", [(5.5625, True), (5.6875, False)])
def test_delay_edge_limit(ramp_ns, good):
    result = summary(q_rise=(5.5, ramp_ns), qb_fall=(5.5, 1.0))
    assert result["delay_edge"] == pytest.approx((9.95 if good else 10.05) * NS, abs=3e-12)
    assert result["skew"] < 3e-12
    assert decoder.meets(result) is good


@pytest.mark.parametrize("gap_ns, good", [(0.98, True), (1.02, False)])
def test_skew_limit(gap_ns, good):
    result = summary(q_fall=(1.0 + gap_ns, 1.0), qb_rise=(1.0, 1.0))
    assert result["skew"] == pytest.approx(gap_ns * NS, abs=3e-12)
    assert decoder.meets(result) is good


@pytest.mark.parametrize("slow", ["q_rise", "q_fall", "qb_fall", "qb_rise"])
def test_worst_delay_edge_whichever_is_slow(slow):
    assert summary(**{slow: (3.0, 5.0)})["delay_edge"] == pytest.approx(7.0 * NS, abs=3e-12)


@pytest.mark.parametrize("rise_gap, fall_gap", [(0.3, 0.7), (0.7, 0.3), (-0.3, -0.7), (-0.7, 0.3)])
def test_worst_skew_whichever_edge(rise_gap, fall_gap):
    # a positive gap has Q_B late, so both are high after D rises and both low after it falls
    result = summary(qb_fall=(1.0 + rise_gap, 2.0), qb_rise=(1.0 + fall_gap, 2.0))
    assert result["skew"] == pytest.approx(0.7 * NS, abs=3e-12)


def test_no_edge_fails():
    flat = wave()
    flat["q"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError, match="rising crossing"):
        decoder.bench_figures(flat, VDD)


def test_short_transient_fails():
    short = {key: values[: len(values) // 2] for key, values in wave().items()}
    with pytest.raises(MeasureError, match="ends at"):
        decoder.bench_figures(short, VDD)


# FILES AND TOOLS
def test_missing_wave_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        decoder.read_wave(tmp_path / "decoder.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(d) v(q) idd\n 0 0 0 0\n",
    " time v(d) v(q) v(q_b) idd\n 0 0 0 1.8 0\n 1e-9 0 0 1.8\n 2e-9 0 0 1.8 0\n",
    " time v(d) v(q) v(q_b) idd\n 0 0 0 1.8 0\n 1e-9 0 x 1.8 0\n 2e-9 0 0 1.8 0\n",
    " time v(d) v(q) v(q_b) idd\n 0 0 0 1.8 0\n 1e-9 0 nan 1.8 0\n 2e-9 0 0 1.8 0\n",
    " time v(d) v(q) v(q_b) idd\n 0 0 0 1.8 0\n 0 0 0 1.8 0\n 2e-9 0 0 1.8 0\n",
])
def test_garbled_wave_file(tmp_path, text):
    path = tmp_path / "decoder.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        decoder.read_wave(path)


def test_missing_static_current():
    with pytest.raises(MeasureError):
        decoder.static_currents("static_low = 1e-9\n", "log")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    setup = {"vdd": VDD, "header": ["* no models"]}
    with pytest.raises(DecoderError, match="ngspice is not on the path"):
        decoder.run_bench(sizes(), TG, 1, 1, 0.0, setup, tmp_path / "run")


# SEARCH
# Below 20 um the slow corner misses, below 25 um ff fails to run.
def test_search_takes_the_least_width_that_meets_every_corner():
    candidates = decoder.grid()

    def evaluate(candidate, name):
        width = decoder.total_width(candidate)
        if name == "ff" and width < 25:
            raise DecoderError("no convergence")
        delay = 12.0 if name == "ss_cold" and width < 20 else 5.0
        return {"summary": {"delay_edge": delay * NS, "skew": 0.5 * NS}}

    pick, results = decoder.search(candidates, ["tt", "ff", "ss_cold"], evaluate)
    assert pick == next(entry for entry in candidates if decoder.total_width(entry) >= 25)
    narrow = {decoder.size_name(entry) for entry in candidates if decoder.total_width(entry) < 20}
    assert narrow and {name for size, name in results if size in narrow} == {"ss_cold"}


def test_search_without_a_pick():
    def evaluate(candidate, name):
        return {"summary": {"delay_edge": 5.0 * NS, "skew": 1.0 * NS}}

    pick, results = decoder.search(decoder.grid()[:3], ["tt", "ss_cold"], evaluate)
    assert pick is None
    assert len(results) == 3


# NGSPICE
def test_tt_run_on_four_pairs(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    small = sizes(in_n=2.0, in_p=4.0, mid_n=2.0, mid_p=4.0, pass_n=2.0, pass_p=4.0, out_n=0.42, out_p=0.84)
    figures = decoder.run_bench(small, TG, 1, 4, 0.0, decoder.corner_setup("tt"), tmp_path)
    wave_data = decoder.read_wave(tmp_path / "decoder.txt")
    before = wave_data["time"] < decoder.RISE_AT * NS
    after = (wave_data["time"] > (decoder.FALL_AT - 1) * NS) & (wave_data["time"] < decoder.FALL_AT * NS)
    assert np.all(wave_data["q"][before] < 0.1 * VDD) and np.all(wave_data["q"][after] > 0.9 * VDD)
    assert np.all(wave_data["q_b"][before] > 0.9 * VDD) and np.all(wave_data["q_b"][after] < 0.1 * VDD)

    # 4 pairs x 6 um x 1.5 fF/um = 36 fF; R = 0.75 x 1.8 V / (0.84 um x 0.19 mA/um) = 8.4 kohm up, / (0.42 um x 0.48 mA/um) = 6.7 kohm down; 0.69 R C = 0.21 ns up, 0.17 ns down
    assert 0.21 * NS / 2 < figures["rise"]["delay_q"] < 0.21 * NS * 2
    assert 0.17 * NS / 2 < figures["rise"]["delay_q_b"] < 0.17 * NS * 2
    assert figures["static_low"] > 0 and figures["static_high"] > 0
    assert figures["peak"] > figures["static_low"]
