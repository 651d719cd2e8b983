import math

import numpy as np
import pytest

from kosrin import sampler

SWING = 0.3
RISES = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
FALLS = np.array([2.0, 4.0, 6.0]) * 1e-9


def settle(t, edges, signs, taus):
    """Each decision swings from the last one towards its own sign with its own time constant."""
    v = np.full_like(t, signs[0] * SWING)
    for k in range(1, len(edges)):
        after = t >= edges[k]
        start = signs[k - 1] * SWING
        end = signs[k] * SWING
        v[after] = end + (start - end) * np.exp(-(t[after] - edges[k]) / taus[k])
    return v


def trace(rise_taus=(50e-12,) * 4, fall_taus=(80e-12,) * 3, realigned_tau=30e-12):
    t = np.arange(0, 8.001e-9, 1e-12)
    ck = 0.3 * np.sin(2 * np.pi * (t - 1e-9) / 2e-9)
    rise_signs = [(-1) ** k for k in range(4)]
    fall_signs = [-((-1) ** k) for k in range(3)]
    realigned_edges = np.array([0.0, 5e-9, 7e-9])
    return {
        "time": t,
        "ck": ck,
        "rise_second": settle(t, RISES, rise_signs, rise_taus),
        "fall_second": settle(t, FALLS, fall_signs, fall_taus),
        "fall_realigned": settle(t, realigned_edges, fall_signs, (realigned_tau,) * 3),
    }


def to_ns(tau):
    # a swing from -A towards +A passes 0.8 A after tau * ln 10
    return 1e9 * tau * math.log(10)


def test_known_answer():
    figures = sampler.measure(trace())
    assert figures["resolve_rise_ns"] == pytest.approx(to_ns(50e-12), abs=0.003)
    assert figures["resolve_fall_ns"] == pytest.approx(to_ns(80e-12), abs=0.003)
    assert figures["realigned_fall_ns"] == pytest.approx(1.0 + to_ns(30e-12), abs=0.003)
    assert figures["realigned_excess_ns"] == pytest.approx(to_ns(30e-12), abs=0.003)


@pytest.mark.parametrize("slow", [1, 2])
def test_worst_of_two_decisions(slow):
    rise_taus = [50e-12] * 4
    fall_taus = [50e-12] * 3
    rise_taus[slow] = 120e-12
    fall_taus[slow] = 90e-12
    figures = sampler.measure(trace(rise_taus, fall_taus))
    assert figures["resolve_rise_ns"] == pytest.approx(to_ns(120e-12), abs=0.003)
    assert figures["resolve_fall_ns"] == pytest.approx(to_ns(90e-12), abs=0.003)


def test_edges_are_not_swapped():
    swapped = trace()
    swapped["rise_second"], swapped["fall_second"] = swapped["fall_second"], swapped["rise_second"]
    figures = sampler.measure(swapped)
    assert figures["resolve_rise_ns"] > 1.0
    assert figures["resolve_fall_ns"] > 1.0


def test_wrong_decision_reads_whole_window():
    flipped = trace()
    flipped["rise_second"] = -flipped["rise_second"]
    figures = sampler.measure(flipped)
    assert figures["resolve_rise_ns"] == pytest.approx(0.95 * 2.0)
    assert figures["resolve_fall_ns"] == pytest.approx(to_ns(80e-12), abs=0.003)


def test_output_that_never_moves_fails():
    stuck = trace()
    stuck["rise_second"] = np.full_like(stuck["time"], -SWING)
    with pytest.raises(ValueError, match="did not alternate"):
        sampler.measure(stuck)


def test_too_few_clock_edges_fail():
    short = {name: values[:2500] for name, values in trace().items()}
    with pytest.raises(ValueError, match="edges"):
        sampler.measure(short)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        sampler.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "resolve.txt").write_text(
        " time ck rise_second fall_second fall_realigned\n"
        " 0.0 0.1 0.2 0.3 0.4\n"
        " 1e-12 0.1 oops 0.3 0.4\n"
    )
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="not a number"):
        sampler.main()


def test_decision_without_swing_reads_whole_window():
    weak = trace()
    weak["fall_second"] = 0.3 * weak["fall_second"]
    figures = sampler.measure(weak)
    assert figures["resolve_fall_ns"] == pytest.approx(0.95 * 2.0)
    assert figures["resolve_rise_ns"] == pytest.approx(to_ns(50e-12), abs=0.003)


# realignment margins

SPAN = 40e-12
STEP = 0.3e-9 / 2 ** 7
BOUNDS = {"low_down": 20e-12, "high_down": 20e-12 + STEP, "low_up": -10e-12, "high_up": -10e-12 + STEP,
          "low_slave_down": 5e-12, "high_slave_down": 5e-12 + STEP, "low_slave_up": 0.0, "high_slave_up": STEP}


def ramp_between(t, crossings, first_sign):
    """+-SWING levels that change sign with a linear ramp of SPAN centred on each crossing."""
    v = np.full_like(t, first_sign * SWING)
    sign = first_sign
    for when in crossings:
        sign = -sign
        inside = np.clip((t - when) / SPAN + 0.5, 0.0, 1.0)
        after = t >= when - SPAN / 2
        v[after] = (-sign + 2 * sign * inside[after]) * SWING
    return v


def realign_traces(change_down=60e-12, change_up=70e-12, hold_down=20e-12, hold_up=25e-12,
                   slave_change_down=90e-12, slave_change_up=95e-12, slave_hold_down=10e-12, slave_hold_up=12e-12):
    """Clock crossings rise at 1, 3 and 5 ns and fall at 2, 4 and 6 ns."""
    t = np.arange(0, 6.6e-9, 1e-12)
    ck = 0.3 * np.sin(2 * np.pi * (t - 1e-9) / 2e-9)
    realign = {"time": t, "ck": ck,
               "master_in": ramp_between(t, [3e-9 + change_down, 5e-9 + change_up], 1),
               "slave_in": ramp_between(t, [4e-9 + slave_change_down, 6e-9 + slave_change_up], 1)}
    t = t[t < 5e-9]
    ck = ck[: t.size]
    hold = {"time": t, "ck": ck,
            "replica_in": ramp_between(t, [1e-9 + hold_down, 3e-9 + hold_up], 1),
            "replica_out": ramp_between(t, [2.1e-9], 1),
            "slave_replica_in": ramp_between(t, [2e-9 + slave_hold_down, 4e-9 + slave_hold_up], 1),
            "slave_replica_out": ramp_between(t, [3.1e-9], 1)}
    return realign, hold


def test_margin_known_answer():
    figures = sampler.realign_margin(*realign_traces(), BOUNDS)
    expected = {"master_change_down_ps": 60, "master_change_up_ps": 70, "master_hold_down_ps": 20,
                "master_hold_up_ps": 25, "msm_realign_margin_ps": 40, "slave_change_down_ps": 90,
                "slave_change_up_ps": 95, "slave_hold_down_ps": 10, "slave_hold_up_ps": 12, "slave_margin_ps": 80}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.5), name


@pytest.mark.parametrize("smaller", ["down", "up"])
def test_margin_takes_the_smaller_side(smaller):
    changes = {"change_down": 80e-12, "change_up": 80e-12, "slave_change_down": 80e-12, "slave_change_up": 80e-12}
    changes[f"change_{smaller}"] = 45e-12
    changes[f"slave_change_{smaller}"] = 55e-12
    holds = {"hold_down": 20e-12, "hold_up": 20e-12, "slave_hold_down": 20e-12, "slave_hold_up": 20e-12}
    figures = sampler.realign_margin(*realign_traces(**changes, **holds), BOUNDS)
    assert figures["msm_realign_margin_ps"] == pytest.approx(25.0, abs=0.5)
    assert figures["slave_margin_ps"] == pytest.approx(35.0, abs=0.5)


@pytest.mark.parametrize("later", ["down", "up"])
def test_margin_takes_the_longer_hold(later):
    holds = {"hold_down": 10e-12, "hold_up": 10e-12, "slave_hold_down": 10e-12, "slave_hold_up": 10e-12}
    holds[f"hold_{later}"] = 30e-12
    holds[f"slave_hold_{later}"] = 40e-12
    figures = sampler.realign_margin(*realign_traces(change_down=60e-12, change_up=60e-12, slave_change_down=60e-12,
                                                     slave_change_up=60e-12, **holds), BOUNDS)
    assert figures["msm_realign_margin_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["slave_margin_ps"] == pytest.approx(20.0, abs=0.5)


def test_margin_can_be_negative():
    figures = sampler.realign_margin(*realign_traces(change_down=10e-12, hold_down=25e-12, slave_change_up=5e-12,
                                                     slave_hold_up=30e-12), BOUNDS)
    assert figures["msm_realign_margin_ps"] == pytest.approx(-15.0, abs=0.5)
    assert figures["slave_margin_ps"] == pytest.approx(-25.0, abs=0.5)


@pytest.mark.parametrize("name", ["master_in", "slave_in"])
def test_input_of_the_wrong_sign_fails(name):
    realign, hold = realign_traces()
    realign[name] = -realign[name]
    with pytest.raises(ValueError, match="no fall through zero"):
        sampler.realign_margin(realign, hold, BOUNDS)


def test_master_input_that_never_changes_fails():
    realign, hold = realign_traces()
    realign["master_in"] = np.full_like(realign["time"], SWING)
    with pytest.raises(ValueError, match="through zero"):
        sampler.realign_margin(realign, hold, BOUNDS)


def test_replica_that_took_the_edge_fails():
    realign, hold = realign_traces()
    hold["replica_out"] = ramp_between(hold["time"], [1.05e-9], 1)
    with pytest.raises(ValueError, match="replica took the down edge"):
        sampler.realign_margin(realign, hold, BOUNDS)


def test_slave_replica_that_took_the_edge_fails():
    realign, hold = realign_traces()
    hold["slave_replica_out"] = ramp_between(hold["time"], [2.05e-9], 1)
    with pytest.raises(ValueError, match="slave replica took the down edge"):
        sampler.realign_margin(realign, hold, BOUNDS)


@pytest.mark.parametrize("bounds, message", [
    ({**BOUNDS, "high_down": 40e-12}, "did not close"),
    ({**BOUNDS, "low_up": -0.15e-9, "high_up": -0.15e-9 + STEP}, "end of its range"),
    ({**BOUNDS, "low_slave_down": 0.15e-9 - STEP, "high_slave_down": 0.15e-9}, "end of its range"),
    ({**BOUNDS, "high_slave_up": -STEP}, "did not close"),
])
def test_hold_search_that_did_not_close_fails(bounds, message):
    with pytest.raises(ValueError, match=message):
        sampler.realign_margin(*realign_traces(), bounds)


def test_short_realignment_run_fails():
    realign, hold = realign_traces()
    realign = {name: values[:5500] for name, values in realign.items()}
    with pytest.raises(ValueError, match="clock edges"):
        sampler.realign_margin(realign, hold, BOUNDS)


def write_wrdata(path, trace, names):
    rows = [" ".join(["time", *names])]
    step = 5
    for k in range(0, trace["time"].size, step):
        rows.append(" ".join(f"{trace[name][k]:.9e}" for name in ["time", *names]))
    path.write_text("\n".join(rows) + "\n")


def write_bench_files(folder, bounds_text=None, realign=True):
    write_wrdata(folder / "resolve.txt", trace(), ["ck", "rise_second", "fall_second", "fall_realigned"])
    if realign:
        realign_trace, hold = realign_traces()
        write_wrdata(folder / "realign.txt", realign_trace, ["ck", "master_in", "slave_in"])
        write_wrdata(folder / "hold.txt", hold, ["ck", "replica_in", "replica_out", "slave_replica_in",
                                                 "slave_replica_out"])
        if bounds_text is None:
            bounds_text = "".join(f"{name} = {value:.10e}\n" for name, value in BOUNDS.items())
        (folder / "hold_bounds.txt").write_text(bounds_text)


def test_main_prints_the_margin(tmp_path, monkeypatch, capsys):
    write_bench_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampler.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["msm_realign_margin_ps"]) == pytest.approx(40.0, abs=1.0)
    assert float(printed["slave_margin_ps"]) == pytest.approx(80.0, abs=1.0)
    assert float(printed["resolve_rise_ns"]) == pytest.approx(to_ns(50e-12), abs=0.006)


def unmeasured(tmp_path, monkeypatch, capsys):
    """main's output when the margins can't be measured: resolution figures, a note and no margin."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampler.main() == 0
    printed = capsys.readouterr().out
    assert "resolve_fall_ns = " in printed
    assert "margin_ps" not in printed
    return printed


def test_garbled_bounds_fail(tmp_path, monkeypatch, capsys):
    text = "low_down = 2e-11\nhigh_down = oops\nlow_up = 0\nhigh_up = 1e-12\n"
    with pytest.raises(ValueError, match="garbled"):
        (tmp_path / "bounds.txt").write_text(text)
        sampler.read_bounds(tmp_path / "bounds.txt")
    write_bench_files(tmp_path, bounds_text=text)
    assert "not measured: garbled" in unmeasured(tmp_path, monkeypatch, capsys)


def test_missing_bound_fails(tmp_path):
    text = "".join(f"{name} = {value:.10e}\n" for name, value in BOUNDS.items() if name != "high_slave_up")
    (tmp_path / "bounds.txt").write_text(text)
    with pytest.raises(ValueError, match="not the 8 bounds"):
        sampler.read_bounds(tmp_path / "bounds.txt")
    with pytest.raises(FileNotFoundError):
        sampler.read_bounds(tmp_path / "missing.txt")


def test_missing_realignment_run_leaves_the_margins_unmeasured(tmp_path, monkeypatch, capsys):
    write_bench_files(tmp_path, realign=False)
    assert "no waveform file" in unmeasured(tmp_path, monkeypatch, capsys)


def test_replica_that_never_holds_leaves_the_margins_unmeasured(tmp_path, monkeypatch, capsys):
    ends = {**BOUNDS, "low_down": 0.15e-9 - STEP, "high_down": 0.15e-9}
    write_bench_files(tmp_path, bounds_text="".join(f"{name} = {value:.10e}\n" for name, value in ends.items()))
    assert "end of its range" in unmeasured(tmp_path, monkeypatch, capsys)


def test_mismatch_sample_prints_no_margin(tmp_path, monkeypatch, capsys):
    write_bench_files(tmp_path, realign=False)
    (tmp_path / "realign_skipped.txt").write_text("nominal_run = 0.0000000000e+00\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sampler.main()
    printed = capsys.readouterr().out
    assert "resolve_fall_ns" in printed
    assert "msm_realign_margin_ps" not in printed


@pytest.mark.parametrize("record", ["nominal_run = 1.0000000000e+00\n", "nominal_run = oops\n", ""])
def test_garbled_skip_record_fails(tmp_path, monkeypatch, record):
    write_bench_files(tmp_path, realign=False)
    (tmp_path / "realign_skipped.txt").write_text(record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="mismatch sample"):
        sampler.main()
