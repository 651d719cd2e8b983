import subprocess
import sys

import numpy as np
import pytest

from kosrin import lane, measure, stimulus


def word_waves(words, vdd=1.8, period=4e-9, step=20e-12):
    """clk250 and the data and edge outputs, words changing on clk250's falling edge."""
    t = np.arange(0, period * (len(words) + 1), step)
    phase = (t % period) / period
    data = {"time": t, "v(clk250)": np.where(phase < 0.5, 0.0, vdd)}
    index = np.minimum(t // period, len(words) - 1).astype(int)
    for k in range(8):
        data[f"v(data{k})"] = np.array([words[i][0][k] for i in index]) * vdd
        data[f"v(edge{k})"] = np.array([words[i][1][k] for i in index]) * vdd
    return data


def test_receive_reads_words_in_time_order():
    rng = np.random.default_rng(5)
    words = [(rng.integers(0, 2, 8), rng.integers(0, 2, 8)) for _ in range(12)]
    bits, edges = lane.receive(word_waves(words), 1e-9, 1.8)
    # the rising edge of cycle n reads the word launched on its falling edge
    expected = np.concatenate([words[n][0] for n in range(12)])
    assert len(bits) == 104
    bits, edges = bits[:96], edges[:96]
    assert np.array_equal(bits, expected[:len(bits)])
    assert np.array_equal(edges, np.concatenate([words[n][1] for n in range(12)])[:len(edges)])


def test_receive_without_clock_raises():
    words = [(np.zeros(8, int), np.zeros(8, int))] * 12
    data = word_waves(words)
    data["v(clk250)"] = np.zeros_like(data["time"])
    with pytest.raises(lane.LaneError, match="not running"):
        lane.receive(data, 1e-9, 1.8)


def test_transmitter_ramps_sit_on_bit_boundaries():
    starts = stimulus.segments((1e-9, 0.5e-9, [0, 1, 1, 0, 1]))
    points = stimulus.pwl_points(starts, 1.2, +1)
    t = np.array([p[0] for p in points] + [4e-9])
    v = np.array([p[1] for p in points] + [points[-1][1]])
    rising = measure.crossings(t, v - 1.2, 0.0, +1)
    falling = measure.crossings(t, v - 1.2, 0.0, -1)
    assert rising == pytest.approx([1.5e-9, 3.0e-9], abs=1e-15)
    assert falling == pytest.approx([2.5e-9], abs=1e-15)
    assert max(v) == pytest.approx(1.6) and min(v) == pytest.approx(0.8)


def test_transmitter_sides_are_opposite():
    starts = stimulus.segments((1e-9, 0.5e-9, [0, 1, 0]))
    plus = stimulus.pwl_points(starts, 1.2, +1)
    minus = stimulus.pwl_points(starts, 1.2, -1)
    assert all(p[1] - 1.2 == pytest.approx(1.2 - m[1]) for p, m in zip(plus, minus))


def test_overlapping_parts_raise():
    with pytest.raises(ValueError, match="overlap"):
        stimulus.segments((0.0, 0.5e-9, [1, 0, 1, 0]), (1e-9, 0.5e-9, [1]))


def test_code_out_of_range_raises():
    with pytest.raises(ValueError, match="band code 16"):
        stimulus.code_sources(1.8, band=16)
    assert "vfine7 fine7 0 dc 1.8" in stimulus.code_sources(1.8, fine=128)
    assert "vfine0 fine0 0 dc 0" in stimulus.code_sources(1.8, fine=128)


# code bookkeeping

class Ring:
    """A pilot stand-in whose ring runs error_ppm off 500 MHz whatever the codes."""

    def __init__(self, error_ppm):
        self.error_ppm = error_ppm
        self.codes = []

    def __call__(self, corner, codes):
        self.codes.append(dict(codes))
        return 1 / (lane.TARGET_HZ * (1 + self.error_ppm * 1e-6)), 30e-9, 5e-9, 10e-12


TRAINED = dict(band=6, fine=100, boost=4, ring_mhz=500.5, tap_spacing_ps=240.0)


def fake_lane(monkeypatch, tmp_path, error_ppm, eye_mv=300.0, spacing_ps=250.0, model_eye_mv=330.0):
    ring = Ring(error_ppm)
    simulated = []

    def main_run(corner, codes, period, *found):
        simulated.append(dict(codes))
        figures = {"errors": 0, "ctle_eye_mv": eye_mv, "ui_ps": period / 4 * 1e12}
        if spacing_ps is None:
            figures["tap_spacing_error"] = "the crossing at 1e-07 has 0 matches near 7.5e-10 s later"
        else:
            figures["tap_spacing_ps"] = spacing_ps
        return figures

    class Corner:
        folder = tmp_path

    codes = {name: TRAINED[name] for name in ("band", "fine", "boost")}
    monkeypatch.setattr(lane, "logic_codes", lambda corner, timer: (dict(codes), dict(TRAINED), tmp_path / "model.params"))
    monkeypatch.setattr(lane, "pilot", ring)
    monkeypatch.setattr(lane, "main_run", main_run)
    monkeypatch.setattr(lane.model_bench, "ctle_eye_mv", lambda params, boost, bits, ui: model_eye_mv)
    return lane.lane(Corner(), lane.Timer()), ring, simulated


@pytest.mark.parametrize("error_ppm", [8000, -8000, 0])
def test_lane_runs_and_prints_the_logic_codes_without_retuning(monkeypatch, tmp_path, error_ppm):
    figures, ring, simulated = fake_lane(monkeypatch, tmp_path, error_ppm)
    trained = dict(band=6, fine=100, boost=4)
    assert ring.codes == [trained]
    assert simulated == [trained]
    assert {name: figures[name] for name in trained} == trained
    assert figures["pilot_mhz"] == pytest.approx(500 * (1 + error_ppm * 1e-6))


def test_a_dropped_crossing_leaves_the_errors_and_no_tap_agreement(monkeypatch, tmp_path):
    figures, _, _ = fake_lane(monkeypatch, tmp_path, 0, spacing_ps=None)
    assert figures["errors"] == 0
    assert "tap_agreement_pct" not in figures and "tap_spacing_ps" not in figures
    assert "0 matches" in figures["tap_spacing_error"]


def test_agreement_figures_known_answers(monkeypatch, tmp_path):
    figures, _, _ = fake_lane(monkeypatch, tmp_path, 0, eye_mv=300.0, spacing_ps=250.0, model_eye_mv=330.0)
    assert figures["eye_agreement_pct"] == pytest.approx(10.0)
    assert figures["tap_agreement_pct"] == pytest.approx(4.0)
    assert figures["ring_model_error_pct"] == pytest.approx(0.1)


@pytest.mark.parametrize("model, transistors, expected", [(110.0, 100.0, 10.0), (90.0, 100.0, 10.0), (100.0, 110.0, 9.0909)])
def test_agreement_is_a_magnitude_in_either_order(model, transistors, expected):
    assert lane.agreement_pct(model, transistors) == pytest.approx(expected, abs=1e-4)


def test_agreement_against_a_closed_eye_fails():
    with pytest.raises(lane.LaneError, match="not positive"):
        lane.agreement_pct(100.0, -5.0)
    with pytest.raises(lane.LaneError, match="not positive"):
        lane.agreement_pct(100.0, float("nan"))


def test_timer_counts_the_cpu_of_finished_children():
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"
    timer = lane.Timer()
    with timer.part("child"):
        subprocess.run([sys.executable, "-c", burn], check=True)
    with timer.part("idle"):
        pass
    assert 0.3 <= timer.parts["child"] < 3.0
    assert timer.parts["idle"] < 0.05


# deck options shared with the ring sweeps

def test_lane_deck_uses_the_ring_sweeps_solver_and_step(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(lane.waves, "read_wrdata", lambda path, names, repeated_times: {})

    class Corner:
        folder = tmp_path
        vdd = 1.8
        vcm = 1.2

        def fields(self, **more):
            return dict(header="h.spice", netlist="n.spice", root=lane.ROOT, vdd=self.vdd, channel="channel_16db", **more)

    starts = stimulus.segments((0.0, 0.5e-9, [1, 1, 0, 0]))
    lane.lane_run(Corner(), "main", dict(band=5, fine=171, boost=4), starts, 10e-9, ["v(clk250)"])
    lines = decks[0].splitlines()
    assert ".options klu" in lines
    assert "klu" in lane.ring.DECK.split(".options", 1)[1].splitlines()[0]
    tran = [line.split() for line in lines if line.startswith("tran ")]
    assert len(tran) == 1 and tran[0][4] == lane.ring.MAX_STEP == lane.MAX_STEP


def test_prbs31_stretch_starts_from_its_register():
    # the register 1 followed by 30 zeros: the stretch continues with a lone 1 and 27 zeros, then 1, 0, 0, 1
    bits = "".join(map(str, lane.prbs31_stretch(0x40000000, 66)))
    assert bits == "1" + "0" * 30 + "1" + "0" * 27 + "1001" + "000"
    # the stretch agrees with PRBS31 from its usual seed where that holds 17 zeros and 1, 0, 1
    stream = lane.prbs.prbs31(184640)
    assert list(lane.prbs31_stretch(0x7400015D, 40)) == list(stream[184586:184626])
    with pytest.raises(ValueError, match="shorter than the register"):
        lane.prbs31_stretch(1, 30)


def test_long_run_data_holds_the_longest_runs_of_prbs31():
    bits = lane.main_bits("long_runs")
    text = "".join(map(str, bits))
    assert "1" + "0" * 30 + "1" in text and "0" * 31 not in text
    assert "0" + "1" * 31 + "0" in text and "1" * 32 not in text
    assert "1" + "0" * 17 + "101" in text
    assert len(bits) == lane.LONG_BASE_BITS + sum(count for _, _, count in lane.LONG_RUNS)
    assert list(lane.main_bits("prbs7")) == list(lane.prbs.prbs7(lane.MAIN_BITS))
    with pytest.raises(lane.LaneError, match="unknown data"):
        lane.main_bits("prbs15")


def test_inserts_go_before_their_place_and_in_order():
    base = np.zeros(10, dtype=int)
    bits = lane.with_long_runs(base, [(2, 0x7FFFFFFF, 31), (5, 0x7FFFFFFF, 31)])
    assert list(bits[:2]) == [0, 0] and list(bits[2:33]) == [1] * 31
    assert list(bits[33:36]) == [0, 0, 0] and list(bits[36:67]) == [1] * 31 and bits.size == 72
    with pytest.raises(ValueError, match="out of order"):
        lane.with_long_runs(base, [(5, 0x7FFFFFFF, 31), (2, 0x7FFFFFFF, 31)])
    with pytest.raises(ValueError, match="out of order"):
        lane.with_long_runs(base, [(11, 0x7FFFFFFF, 31)])


def test_run_before_known_answers():
    bits = [1, 0, 0, 0, 1, 1, 0]
    assert lane.run_before(bits, 4) == 3
    assert lane.run_before(bits, 6) == 2
    assert lane.run_before(bits, 1) == 1
    with pytest.raises(ValueError, match="no bit before it"):
        lane.run_before(bits, 0)
    with pytest.raises(ValueError, match="no bit before it"):
        lane.run_before(bits, 7)
