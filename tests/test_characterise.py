import numpy as np
import pytest

from kosrin import characterise, model_params


def test_lag_constant_known_answer():
    t = np.arange(0, 20e-9, 2e-12)
    v = 0.5 + 0.1 * (1 - np.exp(-np.maximum(t - 5e-9, 0) / 0.7e-9))
    assert characterise.lag_constant(t, v, 5e-9, 20e-9) == pytest.approx(0.7e-9, rel=0.02)
    # a run that ends before the node settles still gives the time constant
    assert characterise.lag_constant(t, v, 5e-9, 6.5e-9) == pytest.approx(0.7e-9, rel=0.02)
    v_slow = 0.5 + 0.1 * (1 - np.exp(-np.maximum(t - 5e-9, 0) / 1.4e-9))
    assert characterise.lag_constant(t, v_slow, 5e-9, 20e-9) == pytest.approx(1.4e-9, rel=0.02)


def test_lag_constant_fails_on_a_flat_node():
    t = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.lag_constant(t, np.full(t.size, 0.5), 5e-9, 20e-9)


def square(t, period, delay=0.0, amplitude=0.3, tau=30e-12):
    """A smoothed square wave whose crossings sit at delay + k*period/2."""
    phase = np.mod(t - delay, period) / period
    ideal = np.where(phase < 0.5, 1.0, -1.0)
    kernel = np.exp(-np.arange(0, 8 * tau, t[1] - t[0]) / tau)
    smooth = np.convolve(ideal, kernel / kernel.sum())[: t.size]
    return amplitude * smooth


def test_matched_delays_known_answer_and_order():
    t = np.arange(0, 40e-9, 1e-12)
    early = square(t, 2e-9)
    late = square(t, 2e-9, delay=125e-12)
    delays = characterise.matched_delays(t, early, late, 5e-9, 35e-9)
    assert np.mean(delays) == pytest.approx(125e-12, abs=1e-12)
    # swapped, the partner is most of a half period later
    swapped = characterise.matched_delays(t, late, early, 5e-9, 35e-9)
    assert np.mean(swapped) == pytest.approx(1e-9 - 125e-12, abs=1e-12)


def test_swing_and_slope_of_a_limiter():
    t = np.arange(0, 40e-9, 0.5e-12)
    tau = 50e-12
    wave = square(t, 2e-9, amplitude=0.3, tau=tau)
    amplitude, slope = characterise.swing_and_slope(t, wave, 5e-9, 35e-9)
    assert amplitude == pytest.approx(0.3, rel=0.01)
    # a single pole from a settled rail crosses zero at A/tau
    assert amplitude / slope == pytest.approx(tau, rel=0.05)
    amplitude2, slope2 = characterise.swing_and_slope(t, 2 * wave, 5e-9, 35e-9)
    assert amplitude2 == pytest.approx(0.6, rel=0.01)
    assert amplitude2 / slope2 == pytest.approx(tau, rel=0.05)


def test_linearise_undoes_the_compression():
    limit = 290.0
    u = np.linspace(-400, 400, 81)
    v = limit * np.tanh(u / limit)
    back = characterise.linearise(v, limit)
    assert back == pytest.approx(u - u[0], abs=1e-6)


def test_step_response_from_the_level_before():
    t = np.arange(0, 5e-9, 2e-12)
    v = np.where(t < 1e-9, -0.25, 0.25 - 0.5 * np.exp(-np.maximum(t - 1e-9, 0) / 100e-12))
    grid = np.arange(0, 3e-9, 2e-12)
    step = characterise.step_response(t, v, 1e-9, grid)
    assert step[0] == pytest.approx(-250, abs=0.5)
    assert step[-1] == pytest.approx(250, abs=0.5)
    # a run that ends before the grid does fails
    with pytest.raises(characterise.CharacteriseError):
        characterise.step_response(t[t < 3e-9], v[t < 3e-9], 1e-9, grid)


def test_step_response_fails_when_not_settled():
    t = np.arange(0, 5e-9, 2e-12)
    v = np.where(t < 1e-9, -0.25 + 0.1 * t / 1e-9, 0.25)
    with pytest.raises(characterise.CharacteriseError):
        characterise.step_response(t, v, 1e-9, np.arange(0, 3e-9, 2e-12))


def linear_currents(step=30e-9, band_step=6e-6):
    """Tail currents of an ideal DAC: 60 uA, 6 uA a band, 30 nA a fine code."""
    return 60e-6 + band_step * np.arange(16)[:, None] + step * np.arange(256)[None, :]


def measured_currents(leg_error=0.0):
    measured = {}
    for band in range(16):
        for fine in (0, 255):
            measured[band, fine] = 60e-6 + 6e-6 * band + 1e-9 * (fine + leg_error * 64 * (fine >> 6 & 1)) * (1 + 0.01 * band)
    for fine in range(256):
        measured[0, fine] = 60e-6 + 1e-9 * (fine + leg_error * 64 * (fine >> 6 & 1))
    return measured


def test_tail_currents_from_band_ends_and_the_fine_curve():
    table = characterise.tail_currents(measured_currents())
    assert table[5, 100] == pytest.approx(60e-6 + 30e-6 + 100e-9 * 1.05)
    assert table[0, 255] - table[0, 0] == pytest.approx(255e-9)


def test_tail_currents_show_a_leg_with_twice_its_fingers():
    table = characterise.tail_currents(measured_currents(leg_error=1.0))
    assert table[9, 64] - table[9, 63] == pytest.approx(65e-9 * 1.09, rel=1e-6)
    assert table[9, 63] - table[9, 62] == pytest.approx(1e-9 * 1.09, rel=1e-6)


def test_tail_currents_refuse_a_dead_fine_dac():
    measured = {(band, fine): 60e-6 + 6e-6 * band for band in range(16) for fine in (0, 255)}
    measured.update({(0, fine): 60e-6 for fine in range(256)})
    with pytest.raises(characterise.CharacteriseError):
        characterise.tail_currents(measured)


def test_ring_table_through_the_points():
    currents = linear_currents()
    # frequency as current to the 0.8th power, 500 MHz at 100 uA
    law = lambda current: 500 * (current / 100e-6) ** 0.8
    codes = characterise.ring_codes(currents)
    assert currents[codes[0]] > currents[codes[-1]]
    assert currents[codes[-1]] > currents[0, 0] and currents[codes[0]] < currents[15, 255]
    points = {code: law(currents[code]) for code in codes}
    table = characterise.ring_params(points, currents)["ring_mhz"]
    assert table.shape == (16, 256)
    for code in [(0, 0), (3, 17), (7, 200), (12, 99), (15, 255)]:
        assert table[code] == pytest.approx(law(currents[code]), rel=2e-3)
    for code in codes:
        assert table[code] == pytest.approx(points[code], rel=1e-9)


def test_ring_table_refuses_a_ring_that_slows():
    currents = linear_currents()
    codes = characterise.ring_codes(currents)
    points = {code: 900 - 2e6 * currents[code] for code in codes}
    with pytest.raises(characterise.CharacteriseError):
        characterise.ring_params(points, currents)


def test_target_code_lands_near_500_mhz():
    currents = linear_currents()
    law = lambda current: 500 * (current / 100e-6) ** 0.8
    points = {code: law(currents[code]) for code in characterise.ring_codes(currents)}
    band, fine = characterise.target_code(points, currents)
    assert law(currents[band, fine]) == pytest.approx(500, rel=2e-3)


def test_stated_offsets_are_fixed():
    assert characterise.stated_offsets() == characterise.stated_offsets()
    assert len(characterise.stated_offsets()) == model_params.SAMPLERS


def test_read_currents(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("i(vsense) = -6.5e-05\ni(vsense) = -7.25e-05\n")
    assert characterise.read_currents(path, 2) == [6.5e-05, 7.25e-05]
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_currents(path, 3)
    path.write_text("i(vsense) = Note: Starting dynamic gmin stepping\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_currents(path, 1)
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_currents(tmp_path / "missing.txt", 1)


def test_target_code_takes_the_nearest_across_a_gap():
    currents = linear_currents(step=5e-9)
    law = lambda current: 500 * (current / 100e-6) ** 0.8
    points = {code: law(currents[code]) for code in characterise.ring_codes(currents)}
    band, fine = characterise.target_code(points, currents)
    table = characterise.frequency_of_current(points, currents)(currents)
    assert abs(table[band, fine] - 500) == pytest.approx(np.min(np.abs(table - 500)))
