import numpy as np
import pytest

from kosrin import deserializer_timing as timing

STEP = 1e-12
PERIOD = 4e-9


def square(t, edges, start_high=False, edge=50e-12):
    """A 0 to 1 V wave that toggles at each of edges with linear ramps centred on them."""
    v = np.full_like(t, 1.0 if start_high else 0.0)
    level = start_high
    for at in edges:
        ramp = np.clip((t - at) / edge + 0.5, 0, 1)
        v = v + (-ramp if level else ramp)
        level = not level
    return v


def clk250(t):
    """Falls at 2, 6, 10 ... ns."""
    rises = np.arange(0.0, t[-1], PERIOD)
    edges = np.sort(np.concatenate([rises[1:], rises + PERIOD / 2]))
    return square(t, edges, start_high=True)


def trace(delays_rise, delays_fall, cycles=10):
    """An output that rises and falls in turn, one change a cycle, at the given delays after clk250's fall."""
    t = np.arange(0, (cycles + 1) * PERIOD, STEP)
    edges = []
    for n in range(1, cycles):
        fall = n * PERIOD + PERIOD / 2
        delays = delays_rise if n % 2 else delays_fall
        edges.append(fall + delays[(n // 2) % len(delays)])
    return t, clk250(t), square(t, edges)


def test_delays_read_known_rise_and_fall():
    t, clock, output = trace([0.30e-9], [0.45e-9])
    rising, falling = timing.change_delays(t, clock, output, 0.5, 1e-9, t[-1])
    assert rising == pytest.approx(0.30e-9, abs=2e-12)
    assert falling == pytest.approx(0.45e-9, abs=2e-12)


def test_a_change_before_the_fall_reads_as_nearly_a_cycle():
    # an output that moves just ahead of clk250's fall belongs to the cycle before
    t, clock, output = trace([0.30e-9], [-0.10e-9])
    rising, falling = timing.change_delays(t, clock, output, 0.5, 1e-9, t[-1])
    assert falling == pytest.approx(PERIOD - 0.10e-9, abs=2e-12)


@pytest.mark.parametrize("first, second", [(0.2e-9, 0.6e-9), (0.6e-9, 0.2e-9)])
def test_extremes_in_either_order(first, second):
    delays = {"d0": (np.array([first, 0.4e-9]), np.array([0.4e-9])),
              "e7": (np.array([0.4e-9]), np.array([second, 0.4e-9]))}
    earliest, latest, early_name, late_name = timing.extremes(delays)
    assert earliest == pytest.approx(0.2e-9)
    assert latest == pytest.approx(0.6e-9)
    assert (early_name, late_name) == (("d0", "e7") if first < second else ("e7", "d0"))


def test_too_few_changes_fail():
    t, clock, output = trace([0.3e-9], [0.4e-9], cycles=4)
    with pytest.raises(timing.TimingError, match="at least"):
        timing.change_delays(t, clock, output, 0.5, 1e-9, t[-1])
    with pytest.raises(timing.TimingError):
        timing.change_delays(t, clock, np.zeros_like(t), 0.5, 1e-9, t[-1])
    with pytest.raises(timing.TimingError):
        timing.extremes({})
    with pytest.raises(timing.TimingError, match="clk250 fell"):
        timing.change_delays(t, np.ones_like(t), output, 0.5, 1e-9, t[-1])


def test_garbled_trace_fails():
    t, clock, output = trace([0.3e-9], [0.4e-9])
    output[100] = np.nan
    with pytest.raises(ValueError):
        timing.change_delays(t, clock, output, 0.5, 1e-9, t[-1])
    with pytest.raises(ValueError):
        timing.change_delays(t[:-5], clock, output, 0.5, 1e-9, t[-1])


SDC = """set_input_delay -clock clk250 -clock_fall -min 0.25 [get_ports {data[*] edges[*]}]
set_input_delay -clock clk250 -clock_fall -max 0.90 [get_ports {data[*] edges[*]}]
"""


def test_budgets_read_from_the_sdc():
    assert timing.sdc_budgets(SDC) == (0.25, 0.90)
    assert timing.sdc_budgets("\n".join(reversed(SDC.splitlines()))) == (0.25, 0.90)
    assert timing.sdc_budgets(timing.SDC.read_text())


@pytest.mark.parametrize("text", [
    SDC.splitlines()[0],
    SDC.replace("0.90", "0.9x"),
    SDC + SDC.splitlines()[1],
    SDC.replace("0.25", "1.25"),
    "",
])
def test_missing_or_garbled_budgets_fail(text):
    with pytest.raises(timing.TimingError):
        timing.sdc_budgets(text)


def test_words_toggle_every_output():
    bits = timing.word_bits()
    assert bits.shape == (8, timing.CYCLES)
    # each output takes every other word of one converter
    for stream in bits:
        for bank in (stream[0::2], stream[1::2]):
            steps = np.diff(bank[timing.SKIP_BITS:])
            assert np.sum(steps > 0) >= timing.LEAST_CHANGES
            assert np.sum(steps < 0) >= timing.LEAST_CHANGES
    banks = {tuple(stream[start::2]) for stream in bits for start in (0, 1)}
    assert len(banks) == 16


def test_phases_are_prbs7_and_fail_when_too_short():
    period = timing.prbs.prbs7(2 * 127)
    phase = timing.output_phases()[5]
    assert list(timing.word_bits()[2, 1::2]) == list(period[phase:phase + timing.CYCLES // 2])
    with pytest.raises(timing.TimingError):
        timing.output_phases(bits=6)
    with pytest.raises(timing.TimingError):
        timing.word_bits(27)


@pytest.mark.parametrize("rise, fall", [(50e-12, 120e-12), (120e-12, 50e-12)])
def test_transitions_read_known_edges(rise, fall):
    t = np.arange(0, 20e-9, STEP)
    v = np.clip((t - 5e-9) / rise + 0.5, 0, 1) - np.clip((t - 12e-9) / fall + 0.5, 0, 1)
    found = timing.transitions(t, v * 1.8, 1.8, 1e-9, t[-1])
    assert sorted(found) == pytest.approx(sorted([0.6 * rise, 0.6 * fall]), abs=2e-12)


def test_transitions_fail_without_a_full_swing():
    t = np.arange(0, 20e-9, STEP)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * t / 4e-9)
    with pytest.raises(timing.TimingError, match="20 to 80"):
        timing.transitions(t, v, 1.8, 1e-9, t[-1])
    with pytest.raises(timing.TimingError, match="never"):
        timing.transitions(t, np.zeros_like(t), 1.8, 1e-9, t[-1])


def test_a_change_cut_off_by_the_run_fails_unless_left_out():
    t = np.arange(0, 20e-9, STEP)
    v = 1.8 * (np.clip((t - 5e-9) / 100e-12 + 0.5, 0, 1) - np.clip((t - t[-1] + 20e-12) / 100e-12 + 0.5, 0, 1))
    with pytest.raises(timing.TimingError, match="20 to 80"):
        timing.transitions(t, v, 1.8, 1e-9, t[-1])
    assert timing.transitions(t, v, 1.8, 1e-9, t[-1] - 1e-9) == pytest.approx([60e-12], abs=2e-12)
