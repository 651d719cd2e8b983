import numpy as np
import pytest

from kosrin import model_params


@pytest.fixture
def params():
    return model_params.synthetic(250)


def test_round_trip(tmp_path, params):
    path = model_params.write(tmp_path / "a.params", params)
    back = model_params.read(path)
    assert back["corner"] == params["corner"]
    assert np.allclose(back["ring_mhz"], params["ring_mhz"], rtol=1e-8)
    assert np.allclose(back["step_mv"], params["step_mv"], atol=1e-4)
    assert back["line_delay_ratio"] == params["line_delay_ratio"]


def test_round_trip_with_a_second_ring_table(tmp_path, params):
    assert "ring_drift_mhz" not in model_params.read(model_params.write(tmp_path / "a.params", params))
    drift = 0.92 * np.asarray(params["ring_mhz"])
    path = model_params.write(tmp_path / "b.params", dict(params, ring_drift_mhz=drift))
    back = model_params.read(path)
    assert np.allclose(back["ring_drift_mhz"], drift, rtol=1e-8)
    assert np.allclose(back["ring_mhz"], params["ring_mhz"], rtol=1e-8)
    assert model_params.write(tmp_path / "c.params", back).read_text() == path.read_text()


def test_garbled_second_ring_table_fails(tmp_path, params):
    with pytest.raises(model_params.ParamsError):
        model_params.check(dict(params, ring_drift_mhz=np.asarray(params["ring_mhz"])[:15]))
    path = model_params.write(tmp_path / "a.params", dict(params, ring_drift_mhz=1.05 * np.asarray(params["ring_mhz"])))
    lines = path.read_text().splitlines()
    (tmp_path / "short.params").write_text("\n".join(line for line in lines if not line.startswith("ring_drift_mhz 15 ")))
    with pytest.raises(model_params.ParamsError):
        model_params.read(tmp_path / "short.params")
    (tmp_path / "order.params").write_text("\n".join(line.replace("ring_drift_mhz 3 ", "ring_drift_mhz 4 ")
                                                     for line in lines))
    with pytest.raises(model_params.ParamsError):
        model_params.read(tmp_path / "order.params")


def test_garbled_file_fails(tmp_path, params):
    path = model_params.write(tmp_path / "a.params", params)
    text = path.read_text()
    (tmp_path / "b.params").write_text(text.replace("ring_settle_ps 1740", "ring_settle_ps 17x0"))
    with pytest.raises(model_params.ParamsError):
        model_params.read(tmp_path / "b.params")
    (tmp_path / "c.params").write_text(text.replace("\nend\n", "\n"))
    with pytest.raises(model_params.ParamsError):
        model_params.read(tmp_path / "c.params")
    with pytest.raises(FileNotFoundError):
        model_params.read(tmp_path / "missing.params")


def test_missing_entry_fails(params):
    del params["tap_swing_mv"]
    with pytest.raises(model_params.ParamsError):
        model_params.check(params)


def test_ring_table_interpolates(params):
    low = model_params.ring_mhz(params, 8, 128)
    high = model_params.ring_mhz(params, 8, 160)
    assert high / low - 1 == pytest.approx(32 * 250e-6, rel=1e-6)
    with pytest.raises(model_params.ParamsError):
        model_params.ring_mhz(params, 16, 0)


def test_tap_spacing_is_two_cells():
    assert model_params.tap_spacing_ps({"line_delay_ratio": 1.0}, 500.0) == pytest.approx(250.0)
    assert model_params.tap_spacing_ps({"line_delay_ratio": 0.9}, 500.0) == pytest.approx(225.0)


def test_compress_recovers_exponential_tail():
    dt = 2.0
    t = np.arange(0, 12000, dt)
    step = 300 * (1 - 0.4 * np.exp(-t / 700.0) - 0.6 * np.exp(-t / 2000.0))
    table, tail = model_params.compress(step, dt, 3000.0)
    assert tail[0] == pytest.approx(300, rel=2e-3)
    assert table.size == int(3000 / dt) + 51


def test_measured_steps_fit_a_tail_slower_than_their_run():
    # 40 % of the step arrives with a 20 ns time constant over a 20 ns run
    dt = 2.0
    t = np.arange(0, 20000.0, dt)
    step = 300 * (1 - 0.6 * np.exp(-t / 700.0) - 0.4 * np.exp(-t / 20000.0))
    _, tail = model_params.compress(step, dt, 3000.0, model_params.MEASURED_TAIL_TAUS_PS)
    assert tail[0] == pytest.approx(300, rel=1e-3)
    with pytest.raises(model_params.ParamsError, match="not 1 %"):
        model_params.compress(step, dt, 3000.0)


def test_compress_refuses_a_short_step():
    with pytest.raises(model_params.ParamsError):
        model_params.compress(np.linspace(0, 1, 1000), 2.0, 1500.0)


def test_waveform_levels_and_sign(params):
    params = dict(params, ctle_limit_mv=1e6)
    bits = [0] * 40 + [1] * 40
    t, v = model_params.ctle_waveform(params, 3, bits, 500e-12)
    settled = params["tail_mv"][3][0] * 1e-3
    assert np.interp(1e-9 + 20 * 500e-12, t, v) == pytest.approx(-settled / 2, rel=0.02)
    assert np.interp(1e-9 + 80 * 500e-12 + 15e-9, t, v) == pytest.approx(settled / 2, rel=0.02)


def test_waveform_refuses_garbled_bits(params):
    with pytest.raises(model_params.ParamsError):
        model_params.ctle_waveform(params, 3, [0, 2, 1], 500e-12)


def test_synthetic_channels_open_and_closed():
    from kosrin import measure, prbs
    bits = prbs.prbs7(200)
    ui = 500e-12
    heights = {}
    for channel_db in (16, 30):
        params = model_params.synthetic(200, channel_db)
        best = -1.0
        for boost in range(8):
            t, v = model_params.ctle_waveform(params, boost, bits, ui, start_s=1e-9)
            first = measure.align_waveform(t, v, bits, ui, 5e-9, 7e-9, 2e-12)
            best = max(best, measure.eye_height(t, v, bits[20:], first + 20 * ui, ui)[0])
        heights[channel_db] = best
    assert heights[16] > 0.1
    assert heights[30] < 0
