import numpy as np
import pytest

from kosrin import ring

STEP = 10e-12


def clock(segments, amplitude=0.3, step=STEP):
    """Differential ring clock as a clipped sine, one (duration, MHz) after another with continuous phase."""
    t = np.arange(0, sum(duration for duration, _ in segments), step)
    frequency = np.empty_like(t)
    start = 0.0
    for duration, mhz in segments:
        frequency[(t >= start) & (t < start + duration + step / 2)] = mhz * 1e6
        start += duration
    phase = 2 * np.pi * np.cumsum(frequency) * step
    return t, amplitude * np.clip(1.5 * np.sin(phase), -1, 1)


# frequency in a window

def test_window_reads_known_frequency():
    t, v = clock([(30e-9, 500.0)])
    assert ring.window_mhz(t, v, 10e-9, 29e-9) == pytest.approx(500.0, rel=2e-5)


def test_window_reads_a_slow_ring_with_few_cycles():
    t, v = clock([(30e-9, 337.5)])
    assert ring.window_mhz(t, v, 20e-9, 28e-9) == pytest.approx(337.5, rel=1e-4)


@pytest.mark.parametrize("first, second", [(450.0, 550.0), (550.0, 450.0)])
def test_stepped_windows_in_both_orders(first, second):
    t, v = clock([(20e-9, first), (20e-9, second)])
    assert ring.window_mhz(t, v, 8e-9, 19e-9) == pytest.approx(first, rel=1e-4)
    assert ring.window_mhz(t, v, 28e-9, 39e-9) == pytest.approx(second, rel=1e-4)


def test_window_across_a_step_fails():
    t, v = clock([(20e-9, 450.0), (20e-9, 550.0)])
    with pytest.raises(ValueError, match="spread"):
        ring.window_mhz(t, v, 12e-9, 28e-9)


def test_flat_trace_fails():
    t = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError, match="swing"):
        ring.window_mhz(t, np.full_like(t, 0.01), 5e-9, 15e-9)


def test_too_few_cycles_fail():
    t, v = clock([(20e-9, 100.0)])
    with pytest.raises(ValueError, match="crossings"):
        ring.window_mhz(t, v, 10e-9, 18e-9)


def test_window_outside_trace_fails():
    t, v = clock([(20e-9, 500.0)])
    with pytest.raises(ValueError, match="outside"):
        ring.window_mhz(t, v, 15e-9, 25e-9)


def test_garbled_trace_fails():
    t, v = clock([(20e-9, 500.0)])
    v[500] = np.nan
    with pytest.raises(ValueError):
        ring.window_mhz(t, v, 5e-9, 15e-9)


# deck pieces

def test_codes_become_bits():
    bits = ring.code_bits(6, 77)
    assert [bits[f"band{k}"] for k in range(4)] == [0, 1, 1, 0]
    assert [bits[f"fine{k}"] for k in range(8)] == [1, 0, 1, 1, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        ring.code_bits(16, 0)
    with pytest.raises(ValueError):
        ring.code_bits(0, 256)


def test_code_sources_move_only_changed_bits():
    changes, _, _ = ring.schedule(2)
    text = ring.code_sources([(0, 15), (0, 16)], changes, 1.8)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vfine4"].count("e-") + lines["vfine4"].count("e+") == 3
    assert lines["vband0"] == "vband0 band0 0 pwl(0.000000e+00 0)"
    assert "1.8" in lines["vfine0"].split("pwl(")[1].split()[1]


def test_schedule_windows_follow_changes():
    changes, windows, stop = ring.schedule(3, startup=10e-9, settle=5e-9, window=8e-9, release=4e-9)
    assert changes == pytest.approx([0, 22e-9, 35e-9])
    assert np.ravel(windows) == pytest.approx([14e-9, 22e-9, 27e-9, 35e-9, 40e-9, 48e-9])
    assert stop == pytest.approx(48e-9)


def test_schedule_takes_a_settle_time_a_code():
    changes, windows, stop = ring.schedule(3, startup=10e-9, settle=[0, 16e-9, 8e-9], window=5e-9, release=5e-9)
    assert changes == pytest.approx([0, 20e-9, 41e-9])
    assert windows[2] == pytest.approx((49e-9, 54e-9))
    assert stop == pytest.approx(54e-9)
    with pytest.raises(ValueError):
        ring.schedule(3, settle=[8e-9, 8e-9])


def test_band_pairs_and_their_settle_times():
    codes = ring.band_pairs(range(2, 4))
    assert codes == [(2, 0), (2, 255), (3, 0), (3, 255)]
    times = ring.settle_times(codes)
    assert times == [0.0, ring.FINE_SETTLE, ring.BAND_SETTLE, ring.FINE_SETTLE]
    assert ring.BAND_SETTLE > ring.FINE_SETTLE


def test_a_supply_change_settles_as_a_band_step():
    codes = [(8, 128)] * 3
    assert ring.settle_times(codes, [1.8, 1.71, 1.71]) == [0.0, ring.BAND_SETTLE, ring.FINE_SETTLE]
    assert ring.settle_times([(8, 255), (8, 128)], [1.8, 1.8]) == [0.0, ring.FINE_SETTLE]


SLICE = """* a slice
.subckt rx_slice padp padn iref start vdd vss
xpad padp padn vcm vdd vss rx_pad
xctle padp padn ctp ctn vbn_ctle vdd vss ctle
xbias iref vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd vss bias
xline ctp ctn t0p t0n rkp rkn vbn vbn_buf start vdd vss delay_ring
xclk rkp rkn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n vbn_clk vdd vss clock_buffer
xsr0 t0p t0n ck0p ck0n qr0p qr0n vbn_smp vdd vss sampler
xcr0 qr0p qr0n q0 vbn_smp vdd vss cml2cmos
xcck ck3p ck3n ck500 vbn_smp vdd vss cml2cmos
xdes q0 ck500 data0 clk250 vdd vss deserializer
cw_padp padp vss 9f $ 60 um
cw_qr0p qr0p vss 3f $ 20 um
cw_ck500 ck500 vss 9f $ 60 um
.ends rx_slice
"""


def test_equal_clock_load_keeps_the_ring_and_its_buffer():
    text = ring.slice_subcircuit(SLICE)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names[:4] == ["xbias", "xline", "xclk", "xcck"]
    assert "cw_ck500" in names and "xclock_load0p" in names and "xclock_load3n" in names
    for gone in ("xpad", "xctle", "xdes", "xsr0", "xcr0", "cw_padp", "cw_qr0p"):
        assert gone not in names


def test_full_clock_load_keeps_the_samplers():
    names = [line.split()[0] for line in ring.slice_subcircuit(SLICE, "full").splitlines()]
    assert {"xsr0", "xcr0", "xcck", "cw_qr0p"} <= set(names)
    assert not [name for name in names if name.startswith("xclock_load")]


def test_slice_without_ring_or_end_fails():
    with pytest.raises(ring.RingError):
        ring.slice_subcircuit(SLICE.replace("delay_ring", "other_block"))
    with pytest.raises(ring.RingError):
        ring.slice_subcircuit(SLICE.replace(".ends rx_slice", ""))
    with pytest.raises(ring.RingError):
        ring.slice_subcircuit(SLICE.replace("cw_ck500", "rw_ck500"))
    with pytest.raises(ValueError):
        ring.slice_subcircuit(SLICE, "none")


def test_the_slice_netlist_gives_a_ring_slice():
    text = ring.slice_subcircuit()
    assert text.startswith(".subckt ring_slice ctp ctn iref")
    assert " delay_ring" in text and " clock_buffer" in text and " bias" in text


# band coverage

def test_band_figures_known_gap():
    lows = [350, 420, 470, 560]
    highs = [410, 480, 540, 620]
    assert ring.band_figures(lows, highs) == pytest.approx((350, 620, 20))


def test_band_figures_in_either_order():
    lows, highs = [350, 420, 470, 560], [410, 480, 540, 620]
    assert ring.band_figures(lows[::-1], highs[::-1]) == pytest.approx((350, 620, 20))


def test_band_figures_covered_and_short():
    assert ring.band_figures([380, 450], [460, 640]) == pytest.approx((380, 640, 0))
    assert ring.band_figures([420, 450], [460, 640])[2] == pytest.approx(20)
    assert ring.band_figures([380, 450], [460, 590])[2] == pytest.approx(10)


def test_band_figures_garbled_fail():
    with pytest.raises(ValueError):
        ring.band_figures([400, 500], [450])
    with pytest.raises(ValueError):
        ring.band_figures([400, np.nan], [450, 550])
    with pytest.raises(ValueError):
        ring.band_figures([460], [450])


def test_lsb_from_the_band_that_holds_500():
    values = ring.lsb_ppm([450, 480, 560], [505, 540, 620])
    assert values == pytest.approx([55 / 255 / 500 * 1e6, 60 / 255 / 500 * 1e6])
    with pytest.raises(ValueError):
        ring.lsb_ppm([300, 520], [480, 600])


# fine DAC steps

def test_dac_steps_known_answer():
    currents = np.arange(256) * 1.0
    currents[16:] += 0.5
    high, low = ring.dac_steps(currents)
    mean = 255.5 / 255
    assert high == pytest.approx(1.5 / mean)
    assert low == pytest.approx(1 / mean)


def test_dac_steps_garbled_fail():
    with pytest.raises(ValueError):
        ring.dac_steps([1.0, 2.0])
    with pytest.raises(ValueError):
        ring.dac_steps(np.arange(256)[::-1] * 1.0)
    with pytest.raises(ValueError):
        ring.dac_steps([0.0, np.nan, 2.0, 3.0])


# settling

def first_order(tau, step=1e-3, change=10e-9, end=40e-9, direction=+1):
    t = np.arange(0, end, 10e-12)
    v = 0.5 + direction * step * np.where(t > change, 1 - np.exp(-(t - change) / tau), 0)
    return t, v


@pytest.mark.parametrize("direction", [+1, -1])
def test_settling_of_a_first_order_step(direction):
    t, v = first_order(1e-9, direction=direction)
    assert ring.settling_time(t, v, 10e-9, 40e-9) * 1e9 == pytest.approx(np.log(100), rel=0.01)


def test_settling_fails_when_still_moving_or_too_small():
    t, v = first_order(10e-9)
    with pytest.raises(ValueError, match="not settled"):
        ring.settling_time(t, v, 10e-9, 40e-9)
    t, v = first_order(1e-9, step=1e-6)
    with pytest.raises(ValueError, match="too small"):
        ring.settling_time(t, v, 10e-9, 40e-9)
    with pytest.raises(ValueError):
        ring.settling_time(t, v, 10e-9, 50e-9)


# replica loop

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


FREQUENCY = np.logspace(3, 11, 321)


@pytest.mark.parametrize("ratio, expected", [(1.0, 51.83), (0.5, 65.53)])
def test_phase_margin_of_a_two_pole_loop(ratio, expected):
    # gain-bandwidth at ratio times the second pole; the first pole sits 1e4 below it
    second = 1e8
    first = ratio * second / 1e4
    margin, crossover = ring.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, first, second))
    assert margin == pytest.approx(expected, abs=1.0)
    x = np.sqrt((np.sqrt(1 + 4 * ratio ** 2) - 1) / 2)
    assert crossover == pytest.approx(x * second, rel=0.02)


def test_third_pole_takes_its_phase():
    loop = two_pole(FREQUENCY, 1e4, 1e4, 1e8) / (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 1e9))
    margin, crossover = ring.phase_margin(FREQUENCY, loop)
    expected = 180 - 90 - np.degrees(np.arctan(crossover / 1e8)) - np.degrees(np.arctan(crossover / 1e9))
    assert margin == pytest.approx(expected, abs=1.0)
    assert margin < 51.83 - 2


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="negative feedback"):
        ring.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1e4, 1e4, 1e8))


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError, match="still"):
        ring.phase_margin(FREQUENCY[:100], two_pole(FREQUENCY[:100], 1e4, 1e4, 1e8))


def test_loop_below_unity_fails():
    with pytest.raises(ValueError, match="not above 1"):
        ring.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 1e4, 1e8))


def test_garbled_loop_fails():
    loop = two_pole(FREQUENCY, 1e4, 1e4, 1e8)
    loop[50] = np.nan
    with pytest.raises(ValueError):
        ring.phase_margin(FREQUENCY, loop)
    with pytest.raises(ValueError):
        ring.phase_margin(FREQUENCY[::-1], loop)
    with pytest.raises(ValueError):
        ring.phase_margin(FREQUENCY[:10], loop)


def test_tian_combination_gives_the_loop_of_a_bilateral_break():
    # a transconductor G driving its own admittance Yx, the break's load side Yy
    s = 2j * np.pi * FREQUENCY
    conductance = 2e-3 / (1 + s / (2 * np.pi * 1e6))
    driver = 1e-5 + s * 50e-15
    load = 2e-4 + s * 200e-15
    tv = (conductance + load) / driver
    ti = (conductance + driver) / load
    assert np.allclose(ring.tian_loop_gain(tv, ti), conductance / (driver + load), rtol=1e-9)
    # one injection alone is wrong where the load is not a gate
    assert not np.allclose(tv, conductance / (driver + load), rtol=0.05)


def test_tian_mismatched_runs_fail():
    with pytest.raises(ValueError):
        ring.tian_loop_gain(np.ones(5), np.ones(4))
    with pytest.raises(ValueError):
        ring.tian_loop_gain(np.array([1.0, np.inf]), np.ones(2))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_in_both_orders(order):
    margins = dict(list({(0, 0): (48.0, 2e8), (8, 255): (61.0, 1e8), (15, 0): (75.0, 5e7)}.items())[::order])
    assert ring.worst_margin(margins) == ((0, 0), 48.0)


@pytest.mark.parametrize("values", [(0.012, -0.021), (-0.021, 0.012)])
def test_worst_swing_error_keeps_its_sign(values):
    assert ring.worst_error(dict(zip([(0, 0), (15, 255)], values))) == -0.021
    assert ring.worst_error(dict(zip([(0, 0), (15, 255)], [-v for v in values]))) == 0.021


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        ring.worst_margin({})
    with pytest.raises(ValueError):
        ring.worst_error({})
    with pytest.raises(ValueError):
        ring.worst_error({(0, 0): float("nan")})


def test_swing_error_known_values():
    assert ring.swing_error(1.5, 1.8) == pytest.approx(0.0)
    assert ring.swing_error(1.53, 1.8) == pytest.approx(-0.1)
    assert ring.swing_error(1.47, 1.8) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        ring.swing_error(1.9, 1.8)


def test_complex_file_reads_and_garbled_fails(tmp_path):
    path = tmp_path / "tv.txt"
    path.write_text(" frequency  tv  tv\n 1e6 2.0 -1.0\n 1e7 1.0 -2.0\n")
    frequency, values = ring.read_complex(path)
    assert list(frequency) == [1e6, 1e7]
    assert values[1] == 1 - 2j
    path.write_text(" frequency  tv  tv\n 1e6 2.0 -1.0\n 1e7 1.0 oops\n")
    with pytest.raises(ValueError):
        ring.read_complex(path)
    path.write_text(" frequency  tv\n 1e6 2.0\n 1e7 1.0\n")
    with pytest.raises(ValueError):
        ring.read_complex(path)
    with pytest.raises(FileNotFoundError):
        ring.read_complex(tmp_path / "missing.txt")


def test_lock_bands_from_the_widened_target():
    lows = [330, 380, 430, 480, 540, 600]
    highs = [400, 460, 490, 570, 630, 700]
    # 500 MHz widened by 6 % is 471.7 to 531.9 MHz
    assert ring.lock_bands(lows, highs) == [2, 3]
    assert ring.lock_bands(lows, highs, spread=0.0) == [3]
    assert ring.lock_bands(lows, highs, spread=0.1) == [1, 2, 3, 4]
    with pytest.raises(ValueError, match="no band"):
        ring.lock_bands([300, 320], [310, 330])
    with pytest.raises(ValueError):
        ring.lock_bands([400, 500], [390, 560])


def test_mission_clock_bounded_by_the_spread():
    # bands 2 and 3 hold 500 MHz, and band 3's 470 MHz bottom lets a part run the whole 6 % fast there
    lows = [330, 380, 430, 470, 540, 600]
    highs = [400, 460, 490, 510, 630, 700]
    mhz, band = ring.mission_mhz(lows, highs)
    assert band == 3
    assert mhz == pytest.approx(510 * 1.06)


def test_mission_clock_bounded_by_the_target():
    # band 4 starts at 520 MHz, so only a part at most 500/520 of the typical is given it
    lows = [330, 380, 430, 470, 520, 600]
    highs = [400, 460, 490, 495, 580, 700]
    mhz, band = ring.mission_mhz(lows, highs)
    assert band == 4
    assert mhz == pytest.approx(580 * 500 / 520)


@pytest.mark.parametrize("order", [1, -1])
def test_mission_clock_takes_the_highest_band_in_either_order(order):
    tops = {2: 490 * 1.06, 3: 505 * 500 / 480, 4: 560 * 500 / 510}
    lows = [330, 380, 430, 480, 510, 600][::order]
    highs = [400, 460, 490, 505, 560, 700][::order]
    mhz, band = ring.mission_mhz(lows, highs)
    expected = max(tops.values())
    assert mhz == pytest.approx(expected)
    assert band == (4 if order > 0 else 1)


def test_mission_clock_needs_a_band_that_holds_the_target():
    with pytest.raises(ValueError, match="no band"):
        ring.mission_mhz([300, 320], [310, 330])
    with pytest.raises(ValueError):
        ring.mission_mhz([400, 500], [390])
    with pytest.raises(ValueError):
        ring.mission_mhz([400, float("nan")], [450, 560])


def test_settling_codes_cover_every_band():
    codes, steps = ring.settling_codes([3, 9])
    assert {band for band, _ in codes} == {3, 9}
    assert len(steps) == 2 * 2 * len(ring.SETTLE_STEPS)
    for index in steps:
        assert abs(codes[index][1] - codes[index - 1][1]) == 16
        assert codes[index][0] == codes[index - 1][0]


def replica_caps():
    nets = ["sense", "mirror", "amp", "comp", "common", "idle", "ref"]
    return {**{f"xreplica_{net}": 5e-15 for net in nets}, "vbp": 1.4e-13, "vbn": 2e-13}


def test_probe_opens_the_loop_at_the_sense_gate():
    text = ring.probe_schematic((ring.ROOT / "spice" / "delay_ring.sp").read_text(), replica_caps())
    cards = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith(".")}
    assert cards["xsense"][2] == "probe_in"
    assert ".subckt delay_ring_probe" in text and ".subckt swing_replica_probe" in text
    assert "probe_out probe_in" in text.split(".subckt delay_ring_probe")[1].splitlines()[0]
    assert any(line.startswith("xreplica ") and line.split()[-3:] == ["probe_out", "probe_in", "swing_replica_probe"]
               for line in text.splitlines())
    assert "cwire_sense sense vss 5.0000e-15" in text
    assert "cwire_vbp vbp vss 1.4000e-13" in text


def test_probe_needs_the_loop_nets_in_the_extraction():
    caps = replica_caps()
    del caps["xreplica_amp"]
    with pytest.raises(ring.RingError, match="xreplica_amp"):
        ring.probe_schematic((ring.ROOT / "spice" / "delay_ring.sp").read_text(), caps)


def test_probe_without_the_sense_device_fails():
    text = (ring.ROOT / "spice" / "delay_ring.sp").read_text().replace("\nxsense ", "\nxother ")
    with pytest.raises(ring.RingError, match="opened 0"):
        ring.probe_schematic(text, replica_caps())


def test_probe_refuses_a_netlist_without_the_extraction(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt delay_ring a b\nxone a b x sky130_fd_pr__res_high_po w=1 l=1\n.ends\n")
    with pytest.raises(ring.RingError, match="extraction"):
        ring.extraction_caps(path)
    path.write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(ring.RingError, match="no delay_ring"):
        ring.extraction_caps(path)
