import numpy as np
import pytest

from kosrin.measure import (
    align_bits,
    align_waveform,
    crossing_offsets,
    crossings,
    energy_pj,
    eye_height,
    eye_width,
    period,
    phase_from_votes,
    votes,
)
from kosrin.prbs import prbs7, prbs31
from kosrin.waves import resample

UI = 500e-12
AMPLITUDE = 0.15


def nrz(levels, ui=UI, t0=0.0, edge=0.04, jitter=None):
    """Piecewise-linear NRZ holding levels[k] through bit k.

    Each change of level is a straight ramp edge*ui long centred on
    t0 + (k + jitter[k])*ui, so a crossing of the mid level is exact.
    """
    levels = np.asarray(levels, dtype=float)
    jitter = np.zeros(levels.size) if jitter is None else np.asarray(jitter, dtype=float)
    times = [t0]
    values = [levels[0]]
    for k in range(1, levels.size):
        centre = t0 + (k + jitter[k]) * ui
        times += [centre - edge * ui / 2, centre + edge * ui / 2]
        values += [levels[k - 1], levels[k]]
    times.append(t0 + levels.size * ui)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def bit_levels(bits, amplitude=AMPLITUDE):
    return amplitude * (2 * np.asarray(bits) - 1)


# crossings
BITS_FOR_EDGES = [0, 1, 1, 0, 0, 0, 1, 0]


def test_crossings_by_direction():
    t, v = nrz(bit_levels(BITS_FOR_EDGES))

    assert np.allclose(crossings(t, v, direction=+1), np.array([1, 6]) * UI, atol=1e-18)
    assert np.allclose(crossings(t, v, direction=-1), np.array([3, 7]) * UI, atol=1e-18)
    assert np.allclose(crossings(t, v), np.array([1, 3, 6, 7]) * UI, atol=1e-18)


def test_crossings_above_mid_level():
    t, v = nrz(bit_levels(BITS_FOR_EDGES), edge=0.2)
    quarter = 0.05 * UI

    rising = crossings(t, v, level=AMPLITUDE / 2, direction=+1)
    falling = crossings(t, v, level=AMPLITUDE / 2, direction=-1)

    assert np.allclose(rising, np.array([1, 6]) * UI + quarter, atol=1e-18)
    assert np.allclose(falling, np.array([3, 7]) * UI - quarter, atol=1e-18)


def test_crossings_refuse_bad_direction_and_trace():
    t, v = nrz(bit_levels(BITS_FOR_EDGES))

    with pytest.raises(ValueError, match="direction"):
        crossings(t, v, direction=2)
    with pytest.raises(ValueError, match="does not increase"):
        crossings(t[::-1], v)
    with pytest.raises(ValueError, match="NaN"):
        crossings(t, np.where(t > 2 * UI, np.nan, v))


# period
def test_period_of_sine_at_500_mhz():
    t = np.arange(0, 30e-9, 10e-12)
    v = 0.3 * np.sin(2 * np.pi * 500e6 * t + 1.0)

    assert period(t, v, 10, 1e-9) == pytest.approx(2e-9, rel=1e-6)


def test_period_of_square_at_500_mhz():
    t, v = nrz(bit_levels([0, 1] * 30), ui=1e-9)

    assert period(t, v, 20, 0.0) == pytest.approx(2e-9, rel=1e-12)


def test_period_starts_after_t_start():
    t = np.arange(0, 40e-9, 5e-12)
    v = np.where(t < 10e-9, np.sin(2 * np.pi * 1e9 * t), np.sin(2 * np.pi * 500e6 * t))

    assert period(t, v, 10, 10e-9) == pytest.approx(2e-9, rel=1e-5)
    assert period(t, v, 5, 0.0) == pytest.approx(1e-9, rel=1e-5)


def test_period_with_too_few_cycles():
    t = np.arange(0, 10e-9, 10e-12)
    v = np.sin(2 * np.pi * 500e6 * t + 1.0)

    with pytest.raises(ValueError, match="rising crossings"):
        period(t, v, 20, 0.0)


# bit alignment
def test_align_bits_known_shift_and_errors():
    sent = prbs7(400, seed=0x5A)
    received = sent[13:313].copy()
    received[[10, 100, 250]] ^= 1

    assert align_bits(sent, received, 40) == (13, 3, 300)


@pytest.mark.parametrize("first_flips, second_flips, expected", [(2, 5, (0, 2)), (5, 2, (127, 2))])
def test_align_bits_prefers_fewer_errors_in_either_order(first_flips, second_flips, expected):
    sent = np.tile(prbs7(127), 3)
    sent[np.arange(first_flips) * 20 + 5] ^= 1
    sent[127 + np.arange(second_flips) * 20 + 7] ^= 1

    shift, errors, compared = align_bits(sent, prbs7(127), 130)

    assert (shift, errors) == expected
    assert compared == 127


def test_align_bits_compares_error_ratios_over_unequal_overlaps():
    sent = prbs31(200, seed=0x1234567)
    received = sent[:150].copy()
    received[::5] ^= 1

    assert align_bits(sent, received, 168) == (0, 30, 150)


def test_align_bits_rejects_inverted_stream():
    sent = prbs7(400)

    shift, errors, compared = align_bits(sent, 1 - sent[5:300], 60)

    assert errors > 0.4 * compared


def test_align_bits_short_overlap_and_bad_bits():
    sent = prbs7(100)

    with pytest.raises(ValueError, match="overlap"):
        align_bits(sent, sent[:31], 5)
    with pytest.raises(ValueError, match="overlap"):
        align_bits(sent, sent[:80], 70)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        align_bits(sent, 2 * sent[:80], 5)


# eye height
EYE_BITS = prbs7(254, seed=0x11)


def isi_levels(bits, step_after_zero=0.0, step_after_one=0.0):
    levels = bit_levels(bits)
    rose = np.concatenate(([False], (bits[1:] == 1) & (bits[:-1] == 0)))
    fell = np.concatenate(([False], (bits[1:] == 0) & (bits[:-1] == 1)))
    levels[rose] -= step_after_zero
    levels[fell] += step_after_one
    return levels


def test_eye_height_of_clean_nrz():
    t, v = nrz(bit_levels(EYE_BITS))

    height, phase = eye_height(t, v, EYE_BITS, 0.0, UI)

    assert height == pytest.approx(2 * AMPLITUDE, abs=1e-12)
    assert 0.02 < phase < 0.98


def test_eye_height_of_inverted_nrz_is_negative():
    t, v = nrz(bit_levels(1 - EYE_BITS))

    height, _ = eye_height(t, v, EYE_BITS, 0.0, UI)

    assert height == pytest.approx(-2 * AMPLITUDE, abs=1e-12)


def test_eye_height_loses_one_isi_step():
    t, v = nrz(isi_levels(EYE_BITS, step_after_zero=0.04))

    height, _ = eye_height(t, v, EYE_BITS, 0.0, UI)

    assert height == pytest.approx(2 * AMPLITUDE - 0.04, abs=1e-12)


@pytest.mark.parametrize("after_zero, after_one", [(0.03, 0.05), (0.05, 0.03)])
def test_eye_height_takes_worse_rail_in_either_order(after_zero, after_one):
    t, v = nrz(isi_levels(EYE_BITS, after_zero, after_one))

    height, _ = eye_height(t, v, EYE_BITS, 0.0, UI)

    assert height == pytest.approx(2 * AMPLITUDE - 0.03 - 0.05, abs=1e-12)


def test_eye_height_phase_of_peaked_eye():
    # return-to-zero half sines peak at mid bit, so the best phase is known
    per_bit = 128
    k = np.repeat(np.arange(EYE_BITS.size), per_bit)
    fraction = np.tile(np.arange(per_bit) / per_bit, EYE_BITS.size)
    t = (k + fraction) * UI
    v = bit_levels(EYE_BITS)[k] * np.sin(np.pi * fraction)

    assert eye_height(t, v, EYE_BITS, 0.0, UI) == pytest.approx((2 * AMPLITUDE, 0.5), abs=1e-12)
    assert eye_height(t, v, EYE_BITS, 0.25 * UI, UI, phases=64)[1] == pytest.approx(0.25)
    assert eye_height(t, v, EYE_BITS[1:], 0.75 * UI, UI)[1] == pytest.approx(0.75)


def test_eye_height_needs_both_values_and_enough_bits():
    t, v = nrz(bit_levels(EYE_BITS))

    with pytest.raises(ValueError, match="both ones and zeros"):
        eye_height(t, v, np.ones(EYE_BITS.size, dtype=int), 0.0, UI)
    with pytest.raises(ValueError, match="bits lie inside"):
        eye_height(t[:20], v[:20], EYE_BITS, 0.0, UI)
    with pytest.raises(ValueError, match="NaN"):
        eye_height(t, np.where(t > 10 * UI, np.nan, v), EYE_BITS, 0.0, UI)


# waveform alignment
def test_align_waveform_finds_latency():
    bits = prbs7(320, seed=0x33)
    t, v = nrz(bit_levels(bits), t0=3.3e-9)

    found = align_waveform(t, v, bits, UI, 0.0, 6e-9, 5e-12)

    assert found == pytest.approx(3.3e-9, abs=0.02 * UI)


def test_align_waveform_refuses_inverted_waveform():
    bits = prbs7(320, seed=0x33)
    t, v = nrz(bit_levels(1 - bits), t0=3.3e-9)

    with pytest.raises(ValueError, match="agreement"):
        align_waveform(t, v, bits, UI, 0.0, 6e-9, 5e-12)


# eye width
def jittered_crossings(bits, low, high, seed=7):
    """Uniform jitter in UI with both limits placed on real transitions."""
    jitter = np.random.default_rng(seed).uniform(low, high, bits.size)
    changes = np.flatnonzero(np.diff(bits)) + 1
    jitter[changes[0]], jitter[changes[1]] = low, high
    return jitter


@pytest.mark.parametrize("misplaced", [0.0, 0.3, -0.3])
def test_eye_width_of_uniform_jitter(misplaced):
    bits = np.tile(prbs7(127), 3)
    jitter = jittered_crossings(bits, -0.1, 0.1)
    t, v = nrz(bit_levels(bits), t0=2e-9, jitter=jitter)

    width = eye_width(t, v, bits, 2e-9 + misplaced * UI, UI)

    assert width == pytest.approx(0.8, abs=2e-3)


@pytest.mark.parametrize("low, high, expected", [(-0.05, 0.15, 0.8), (-0.2, 0.05, 0.75)])
def test_eye_width_of_lopsided_jitter(low, high, expected):
    bits = np.tile(prbs7(127), 2)
    t, v = nrz(bit_levels(bits), jitter=jittered_crossings(bits, low, high))

    assert eye_width(t, v, bits, 0.0, UI) == pytest.approx(expected, abs=2e-3)


def test_eye_width_of_a_tone_depends_on_the_bits():
    t = np.arange(0, 200 * UI, UI / 100)
    tone = 0.2 * np.sin(2 * np.pi * t / (2 * UI))
    clock_pattern = np.tile([1, 0], 100)

    assert eye_width(t, tone, clock_pattern, 0.0, UI) == pytest.approx(1.0, abs=2e-3)
    assert eye_width(t, tone, prbs7(200), 0.0, UI) == 0.0


@pytest.mark.parametrize("offset, expected", [(0.03, 0.96), (-0.06, 0.92)])
def test_eye_width_of_offset_edges(offset, expected):
    # 0.2 UI ramps across 0.3 V: an offset moves rising and falling crossings 0.0667 UI/100 mV apart
    bits = np.tile(prbs7(127), 2)
    t, v = nrz(bit_levels(bits), edge=0.2)

    assert eye_width(t, v + offset, bits, 0.0, UI) == pytest.approx(expected, abs=2e-3)


def test_eye_width_of_low_passed_offset_prbs_is_closed():
    # single bits barely reach the far rail, so the offset swallows about half of the crossings
    bits = prbs7(280, seed=0x21)
    step = UI / 50
    t = np.arange(0, bits.size * UI, step)
    drive = bit_levels(bits)[(t // UI).astype(int)]
    v = np.empty_like(drive)
    v[0] = drive[0]
    alpha = step / (0.6 * UI)
    for i in range(1, t.size):
        v[i] = v[i - 1] + alpha * (drive[i] - v[i - 1])
    shifted = v + 0.14

    transitions = np.count_nonzero(np.diff(bits))
    assert crossings(t, shifted).size < 0.8 * transitions
    assert eye_width(t, shifted, bits, 0.0, UI) == 0.0
    assert eye_width(t, v, bits, 0.0, UI) > 0.5


def test_eye_width_closed_by_a_narrow_glitch():
    bits = np.tile(prbs7(127), 2)
    t, v = nrz(bit_levels(bits))
    run = int(np.flatnonzero((bits[1:] == bits[:-1]) & (bits[1:] == 1))[5]) + 1
    centre = run * UI
    glitch = np.array([centre - 0.3e-12, centre, centre + 0.3e-12])
    t2 = np.concatenate((t, glitch))
    v2 = np.concatenate((v, [AMPLITUDE, -AMPLITUDE, AMPLITUDE]))
    order = np.argsort(t2)

    assert eye_width(t, v, bits, 0.0, UI) == pytest.approx(1.0, abs=2e-3)
    assert eye_width(t2[order], v2[order], bits, 0.0, UI) == 0.0


def test_eye_width_of_bits_a_whole_ui_off_is_closed():
    bits = np.tile(prbs7(127), 2)
    t, v = nrz(bit_levels(bits))

    assert eye_width(t, v, bits, UI, UI) == 0.0


def test_eye_width_of_missing_or_garbled_input():
    bits = prbs7(127)
    t, v = nrz(bit_levels(bits))
    short = t < 9 * UI

    with pytest.raises(ValueError, match="bits lie inside"):
        eye_width(t[short], v[short], bits, 0.0, UI)
    with pytest.raises(ValueError, match="NaN"):
        eye_width(t, np.where(t > 20 * UI, np.nan, v), bits, 0.0, UI)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        eye_width(t, v, 2 * bits, 0.0, UI)
    with pytest.raises(ValueError, match="both ones and zeros"):
        eye_width(t, v, np.ones(bits.size, dtype=int), 0.0, UI)
    with pytest.raises(ValueError, match="positive"):
        eye_width(t, v, bits, 0.0, -UI)


# Alexander votes
def test_votes_counted_by_kind():
    data = [0, 1, 1, 0, 0, 1, 1, 1]
    edges = [1, 1, 1, 0, 0, 0, 0, 1]

    assert votes(data, edges) == (2, 1, 1)


def test_votes_refuse_mismatched_streams():
    with pytest.raises(ValueError, match="edge samples"):
        votes([0, 1, 0], [0, 1])
    with pytest.raises(ValueError, match="other than 0 and 1"):
        votes([0, 1, 2], [0, 1, 1])


# phase from votes
def clocked_lane(phase_ui, bits_count=8000, spread=0.3, seed=11):
    """Waveform with crossings uniform over +-spread UI, sampled by a clock at phase_ui."""
    bits = np.tile(prbs7(127), bits_count // 127 + 1)[:bits_count]
    jitter = np.random.default_rng(seed).uniform(-spread, spread, bits.size)
    t, v = nrz(bit_levels(bits), jitter=jitter, edge=0.01)

    k = np.arange(bits.size)
    data = (resample(t, v, (k + 0.5) * UI) > 0).astype(int)
    edges = (resample(t, v, np.maximum(k + phase_ui, 0.0) * UI) > 0).astype(int)
    edges[0] = data[0]
    return t, v, data, edges


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_phase_from_votes_recovers_clock_offset(offset):
    t, v, data, edges = clocked_lane(offset)

    late, early, invalid = votes(data, edges)
    offsets = crossing_offsets(t, v, UI, t[0], t[-1])
    phase = phase_from_votes(late, early, invalid, offsets)

    assert invalid == 0
    assert phase == pytest.approx(offset, abs=0.02)


def test_phase_from_votes_refuses_swapped_clock():
    t, v, data, edges = clocked_lane(0.2)
    misaligned = np.append(edges[1:], edges[-1])

    late, early, invalid = votes(data, misaligned)

    with pytest.raises(ValueError, match="misaligned"):
        phase_from_votes(late, early, invalid, crossing_offsets(t, v, UI, t[0], t[-1]))


def test_crossing_offsets_of_truncated_waveform():
    t, v, _, _ = clocked_lane(0.2)
    short = t < 20 * UI

    with pytest.raises(ValueError, match="only 6 crossings"):
        crossing_offsets(t[short], v[short], UI, 0.0, t[short][-1])


def test_crossing_offsets_centred_on_median():
    t, v, _, _ = clocked_lane(0.0, bits_count=1000)

    offsets = crossing_offsets(t, v, UI, t[0], t[-1])

    assert np.median(offsets) == pytest.approx(0.0, abs=1e-12)
    assert offsets.max() - offsets.min() == pytest.approx(0.6, abs=0.01)


def test_phase_from_votes_known_quantile():
    offsets = np.linspace(-0.3, 0.3, 601)

    assert phase_from_votes(75, 25, 0, offsets) == pytest.approx(0.15, abs=1e-12)
    assert phase_from_votes(25, 75, 0, offsets) == pytest.approx(-0.15, abs=1e-12)


def test_phase_from_votes_refuses_thin_or_bad_evidence():
    offsets = np.linspace(-0.3, 0.3, 61)

    with pytest.raises(ValueError, match="at least 16"):
        phase_from_votes(10, 5, 0, offsets)
    with pytest.raises(ValueError, match="cannot be placed"):
        phase_from_votes(100, 0, 0, offsets)
    with pytest.raises(ValueError, match="cannot be placed"):
        phase_from_votes(0, 100, 0, offsets)
    with pytest.raises(ValueError, match="invalid"):
        phase_from_votes(50, 50, 12, offsets)
    with pytest.raises(ValueError, match="crossing offsets"):
        phase_from_votes(50, 50, 0, offsets[:5])
    with pytest.raises(ValueError, match="NaN"):
        phase_from_votes(50, 50, 0, np.append(offsets, np.nan))

    assert phase_from_votes(50, 50, 11, offsets) == pytest.approx(0.0, abs=1e-12)


# energy
def test_energy_of_constant_current():
    t = np.linspace(0, 200e-9, 11)
    current = np.full(t.size, 20e-3)

    assert energy_pj(t, current, 1.8, 50e-9, 150e-9, 200) == pytest.approx(18.0, rel=1e-12)


def test_energy_of_current_step_inside_window():
    t = np.array([0.0, 50e-9, 51e-9, 100e-9])
    current = np.array([10e-3, 10e-3, 30e-3, 30e-3])

    assert energy_pj(t, current, 1.8, 60e-9, 100e-9, 80) == pytest.approx(27.0, rel=1e-12)
    assert energy_pj(t, current, 1.8, 0.0, 40e-9, 80) == pytest.approx(9.0, rel=1e-12)
    assert energy_pj(t, current, 1.8, 25e-9, 75e-9, 100) == pytest.approx(17.82, rel=1e-12)


def test_energy_refuses_swapped_sign_and_bad_window():
    t = np.linspace(0, 200e-9, 11)
    current = np.full(t.size, 20e-3)

    with pytest.raises(ValueError, match="sign"):
        energy_pj(t, -current, 1.8, 50e-9, 150e-9, 200)
    with pytest.raises(ValueError, match="outside"):
        energy_pj(t, current, 1.8, 50e-9, 250e-9, 200)
    with pytest.raises(ValueError, match="not after"):
        energy_pj(t, current, 1.8, 150e-9, 50e-9, 200)
    with pytest.raises(ValueError, match="bits"):
        energy_pj(t, current, 1.8, 50e-9, 150e-9, 0)


# aperture from a swept pilot

from kosrin import measure

def swept_votes(aperture, count=60, span=200e-12, seed=3):
    offsets = np.random.default_rng(seed).uniform(-span, span, count)
    return offsets, offsets > aperture


def test_aperture_known_offsets_both_signs():
    for aperture in (+40e-12, -40e-12):
        offsets, lates = swept_votes(aperture)
        found = measure.aperture_offset(offsets, lates)
        assert abs(found - aperture) < 10e-12
        assert np.sign(found) == np.sign(aperture)


def test_aperture_order_of_votes_does_not_matter():
    offsets, lates = swept_votes(25e-12)
    forward = measure.aperture_offset(offsets, lates)
    backward = measure.aperture_offset(offsets[::-1], lates[::-1])
    assert forward == backward


def test_aperture_tolerates_a_stray_vote():
    offsets, lates = swept_votes(-30e-12)
    lates[np.argmax(offsets)] = False
    assert abs(measure.aperture_offset(offsets, lates) + 30e-12) < 10e-12


def test_aperture_swapped_votes_raise():
    offsets, lates = swept_votes(0.0)
    with pytest.raises(ValueError, match="disagree"):
        measure.aperture_offset(offsets, ~lates)


def test_aperture_all_one_way_raises():
    offsets, _ = swept_votes(0.0)
    with pytest.raises(ValueError, match="all 60 votes are late"):
        measure.aperture_offset(offsets, np.ones(60, dtype=bool))


def test_aperture_garbled_input_raises():
    offsets, lates = swept_votes(0.0)
    with pytest.raises(ValueError):
        measure.aperture_offset(offsets[:5], lates[:5])
    with pytest.raises(ValueError):
        measure.aperture_offset(offsets, lates[:-1])
    bad = offsets.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        measure.aperture_offset(bad, lates)
    with pytest.raises(ValueError):
        measure.aperture_offset(offsets, lates.astype(int))


# edge imbalance of the boost search

def shifted_nrz(bits, ui, run_shift, single_shift, step=1e-12):
    """NRZ whose transitions after a run come run_shift late and after a single bit single_shift late."""
    t = np.arange(0, (len(bits) + 1) * ui, step)
    v = np.full(t.size, 2.0 * bits[0] - 1)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            shift = run_shift if k >= 2 and bits[k - 2] == bits[k - 1] else single_shift
            v[t >= k * ui + shift] = 2.0 * bits[k] - 1
    return t, v


def test_edge_imbalance_known_shift_both_signs():
    bits = prbs7(127)
    ui = 500e-12
    t, v = shifted_nrz(bits, ui, 40e-12, 10e-12)
    assert measure.edge_imbalance(t, v, bits, 0.0, ui) == pytest.approx(30e-12, abs=2e-12)
    t, v = shifted_nrz(bits, ui, 10e-12, 40e-12)
    assert measure.edge_imbalance(t, v, bits, 0.0, ui) == pytest.approx(-30e-12, abs=2e-12)


def test_edge_imbalance_balanced_line_is_zero():
    bits = prbs7(127)
    t, v = shifted_nrz(bits, 500e-12, 25e-12, 25e-12)
    assert abs(measure.edge_imbalance(t, v, bits, 0.0, 500e-12)) < 2e-12


def test_edge_imbalance_without_enough_crossings_raises():
    bits = np.array([0, 0, 0, 1, 1, 1, 0, 0, 0, 1] * 2)
    t, v = shifted_nrz(bits, 500e-12, 0.0, 0.0)
    with pytest.raises(ValueError, match="single bits"):
        measure.edge_imbalance(t, v, bits, 0.0, 500e-12)


# delay between taps

def delayed(bits, rise, fall):
    """NRZ of bits and a copy whose rising edges come rise later and its falling edges fall later."""
    levels = bit_levels(bits)
    up = np.concatenate(([False], np.diff(bits) > 0))
    jitter = np.where(up, rise, fall) / UI
    return nrz(levels), nrz(levels, jitter=jitter)


def on_grid(*traces, step=1e-12):
    grid = np.arange(0, min(t[-1] for t, _ in traces), step)
    return grid, [np.interp(grid, t, v) for t, v in traces]


def test_mean_delay_known_answer():
    grid, (first, second) = on_grid(*delayed(prbs7(127), 750e-12, 750e-12))
    assert measure.mean_delay(grid, first, second, 750e-12, 2e-9, 40e-9) == pytest.approx(750e-12, abs=1e-12)
    assert measure.mean_delay(grid, first, second, 900e-12, 2e-9, 40e-9) == pytest.approx(750e-12, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(700e-12, 800e-12), (800e-12, 700e-12)])
def test_mean_delay_averages_both_edges_in_either_order(rise, fall):
    bits = prbs7(127)
    grid, (first, second) = on_grid(*delayed(bits, rise, fall))
    window = (grid >= 2e-9) & (grid <= 40e-9)
    ups = measure.crossings(grid[window], first[window], 0.0, +1).size
    downs = measure.crossings(grid[window], first[window], 0.0, -1).size
    expected = (ups * rise + downs * fall) / (ups + downs)
    assert measure.mean_delay(grid, first, second, 750e-12, 2e-9, 40e-9) == pytest.approx(expected, abs=1e-12)


def test_mean_delay_of_a_swapped_pair_fails():
    grid, (first, second) = on_grid(*delayed(prbs7(127), 750e-12, 750e-12))
    with pytest.raises(ValueError, match="matches"):
        measure.mean_delay(grid, second, first, 750e-12, 2e-9, 40e-9)


def test_mean_delay_of_missing_or_garbled_input():
    grid, (first, second) = on_grid(*delayed(prbs7(127), 750e-12, 750e-12))
    with pytest.raises(ValueError, match="matches"):
        measure.mean_delay(grid, first, np.full(grid.size, 0.1), 750e-12, 2e-9, 40e-9)
    with pytest.raises(ValueError, match="too close to the end"):
        measure.mean_delay(grid, first, second, 750e-12, 2e-9, grid[-1] - 1e-10)
    with pytest.raises(ValueError, match="NaN"):
        measure.mean_delay(grid, first, np.where(grid > 5e-9, np.nan, second), 750e-12, 2e-9, 40e-9)
    with pytest.raises(ValueError, match="positive"):
        measure.mean_delay(grid, first, second, 0.0, 2e-9, 40e-9)
