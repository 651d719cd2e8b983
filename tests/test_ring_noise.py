import math

import numpy as np
import pytest

from kosrin import ring_noise
from kosrin.ring_noise import RingNoiseError

SUMMARY = """onoise_total = 4.8744e-04
inoise_total = 1.0e-03
onoise_total.m.xcell.xsecond.xinp.msky130_fd_pr__nfet_01v8 = 3.0e-04
onoise_total.m.xcell.xsecond.xinp.msky130_fd_pr__nfet_01v8.id = 2.9e-04
onoise_total.m.xcell.xsecond.xinp.msky130_fd_pr__nfet_01v8.1overf = 0.5e-04
onoise_total.m.xcell.xfirst.xinp.msky130_fd_pr__nfet_01v8 = 3.0e-04
onoise_total.m.xcell.xfirst.xinp.msky130_fd_pr__nfet_01v8.id = 3.0e-04
onoise_total_r.xbias.xref.rbody = 2.4e-04
onoise_total_r.xbias.xref.rbody_thermal = 2.4e-04
onoise_total_r.xbias.xref.rbody_1overf = 0.0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def sine(amplitude, frequency, stop=20e-9, step=1e-12):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + 0.3)


# slope at the crossing

def test_slew_of_a_sine():
    t, v = sine(0.3, 500e6)
    assert ring_noise.crossing_slew(t, v, 2e-9, 18e-9) == pytest.approx(2 * np.pi * 500e6 * 0.3, rel=1e-3)


def test_slew_is_a_magnitude_either_sign():
    t, v = sine(0.3, 500e6)
    assert ring_noise.crossing_slew(t, -v, 2e-9, 18e-9) == pytest.approx(ring_noise.crossing_slew(t, v, 2e-9, 18e-9))


def test_slew_ignores_the_ring_after_its_window():
    t, v = sine(0.3, 500e6, stop=30e-9)
    stepped = np.where(t > 20e-9, 2 * v, v)
    assert ring_noise.crossing_slew(t, stepped, 21e-9, 29e-9) == pytest.approx(2 * np.pi * 500e6 * 0.6, rel=1e-3)
    assert ring_noise.crossing_slew(t, stepped, 2e-9, 18e-9) == pytest.approx(2 * np.pi * 500e6 * 0.3, rel=1e-3)


def test_slew_window_ends_before_the_fine_step():
    from kosrin import characterise
    assert characterise.LINE_RELEASE < characterise.LINE_START < characterise.VBP_STEP_AT


def test_slew_needs_crossings():
    t, v = sine(0.3, 500e6)
    with pytest.raises(RingNoiseError):
        ring_noise.crossing_slew(t, v, 2e-9, 4e-9)
    with pytest.raises(ValueError):
        ring_noise.crossing_slew(t, v * np.nan, 2e-9, 18e-9)


# jitter from noise and slope

def test_transition_and_period_jitter():
    transition = ring_noise.transition_jitter(0.6e-3, 3.0e9)
    assert transition == pytest.approx(0.2e-12, rel=1e-9)
    assert ring_noise.period_jitter(transition, 0.0) == pytest.approx(0.2e-12 * math.sqrt(32), rel=1e-9)
    assert ring_noise.period_jitter(transition, 1.5e-12) == pytest.approx(math.hypot(0.2e-12 * math.sqrt(32), 1.5e-12))


@pytest.mark.parametrize("noise, slew", [(0.0, 3e9), (1e-3, 0.0), (-1e-3, 3e9), (float("nan"), 3e9)])
def test_no_jitter_from_nothing(noise, slew):
    with pytest.raises(RingNoiseError):
        ring_noise.transition_jitter(noise, slew)


def white(density=10e-9):
    frequency = np.geomspace(1e6, 20e9, 87)
    return frequency, np.full(frequency.size, density)


def test_white_frequency_noise_is_a_random_walk():
    # x(tau) of a white relative frequency noise S_y has variance S_y * tau / 2
    frequency, density = white()
    sensitivity, period = 2.0, 2e-9
    expected = sensitivity * 10e-9 * math.sqrt(period / 2)
    variance = ring_noise.walk_variance(frequency, density, sensitivity, period)
    assert math.sqrt(variance) == pytest.approx(expected, rel=0.03)
    walk = ring_noise.shared_jitter(frequency, density, sensitivity, period, 512e-9)
    assert walk == pytest.approx(expected, rel=0.05)


def test_slow_noise_sets_the_walk_at_the_span():
    # noise only at 1 to 1.1 MHz keeps its sign over the span, so its time error grows as the span
    frequency = np.geomspace(1e6, 20e9, 400)
    density = np.where(frequency < 1.1e6, 1e-6, 1e-15)
    period, span = 2e-9, 512e-9
    walk = ring_noise.shared_jitter(frequency, density, 1.0, period, span)
    at_span = math.sqrt(ring_noise.walk_variance(frequency, density, 1.0, span) * period / span)
    one_period = math.sqrt(ring_noise.walk_variance(frequency, density, 1.0, period))
    assert walk == pytest.approx(at_span, rel=0.05)
    assert walk > 5 * one_period


def test_fast_noise_sets_the_walk_at_one_period():
    # noise only near 300 MHz averages out over longer spans
    frequency = np.geomspace(1e6, 20e9, 400)
    density = np.where((frequency > 250e6) & (frequency < 350e6), 1e-7, 1e-15)
    period, span = 2e-9, 512e-9
    walk = ring_noise.shared_jitter(frequency, density, 1.0, period, span)
    one_period = math.sqrt(ring_noise.walk_variance(frequency, density, 1.0, period))
    at_span = math.sqrt(ring_noise.walk_variance(frequency, density, 1.0, span) * period / span)
    assert walk == pytest.approx(max(one_period, at_span), rel=0.02)
    assert one_period > at_span


def test_span_shorter_than_a_period_fails():
    frequency, density = white()
    with pytest.raises(RingNoiseError):
        ring_noise.shared_jitter(frequency, density, 1.0, 2e-9, 1e-9)


# the noise run's files

def test_device_noise_leaves_out_the_driver(tmp_path):
    values = ring_noise.read_values(write(tmp_path, "summary.txt", SUMMARY))
    kept, largest = ring_noise.device_noise(values)
    assert kept == pytest.approx(math.hypot(3.0e-4, 2.4e-4), rel=1e-9)
    assert largest[0] == ("m.xcell.xsecond.xinp.msky130_fd_pr__nfet_01v8", pytest.approx(3.0e-4))
    assert largest[1][0] == "r.xbias.xref.rbody"


def test_device_noise_largest_in_either_order(tmp_path):
    device = "xsecond.xinp.msky130_fd_pr__nfet_01v8"
    swapped = SUMMARY.replace(f"{device} = 3.0e-04", f"{device} = 2.4e-04")
    swapped = swapped.replace("rbody = 2.4e-04", "rbody = 3.0e-04")
    _, largest = ring_noise.device_noise(ring_noise.read_values(write(tmp_path, "swapped.txt", swapped)))
    assert largest[0][0] == "r.xbias.xref.rbody"


@pytest.mark.parametrize("change", [
    ("onoise_total = 4.8744e-04", "onoise_total = 9.0e-04"),      # devices don't add up
    ("rbody = 2.4e-04", "rbody = nan"),                        # a device with negative noise power
    ("onoise_total = 4.8744e-04\n", ""),                          # no total
    ("xcell.xfirst", "xcell.xthird"),                          # no driver to leave out
])
def test_device_noise_refuses(tmp_path, change):
    values = ring_noise.read_values(write(tmp_path, "bad.txt", SUMMARY.replace(*change)))
    with pytest.raises(RingNoiseError):
        ring_noise.device_noise(values)


def test_garbled_or_missing_values(tmp_path):
    with pytest.raises(RingNoiseError):
        ring_noise.read_values(write(tmp_path, "garbled.txt", SUMMARY + "onoise_total = 1.0e-04 volts\n"))
    with pytest.raises(RingNoiseError):
        ring_noise.read_values(tmp_path / "absent.txt")
    with pytest.raises(RingNoiseError):
        ring_noise.read_values(write(tmp_path, "short.txt", "v(xring.vbp) = 0.5\n"), 2)


def test_spectrum_file(tmp_path):
    good = " frequency       onoise_spectrum\n 1.0e6 2.0e-8\n 1.0e7 1.5e-8\n 1.0e8 1.0e-8\n"
    frequency, density = ring_noise.read_spectrum(write(tmp_path, "good.txt", good))
    assert frequency.tolist() == [1e6, 1e7, 1e8]
    assert density.tolist() == [2e-8, 1.5e-8, 1e-8]
    for bad in (good.replace("1.5e-8", "1.5e-8x"), good.replace("onoise_spectrum", "v(out)"),
                good.replace("1.0e7", "1.0e9"), good.replace("1.5e-8", "-1.5e-8")):
        with pytest.raises(RingNoiseError):
            ring_noise.read_spectrum(write(tmp_path, "bad.txt", bad))
    with pytest.raises(RingNoiseError):
        ring_noise.read_spectrum(tmp_path / "absent.txt")


def test_vbp_slope():
    table = np.tile(500.0 * np.exp(300e-6 * (np.arange(256) - 128)), (16, 1))
    readings = [("v(xring.vbp)", 0.5460), ("v(xring.vbp)", 0.5440)]
    # 16 codes of 300 ppm over -2 mV
    assert ring_noise.vbp_slope(readings, table, (5, 128)) == pytest.approx(16 * 300e-6 / -2e-3, rel=1e-6)
    with pytest.raises(RingNoiseError):
        ring_noise.vbp_slope([("v(vbp)", 0.546), ("v(xring.vbp)", 0.544)], table, (5, 128))
    with pytest.raises(RingNoiseError):
        ring_noise.vbp_slope([("v(xring.vbp)", 0.546), ("v(xring.vbp)", 0.546)], table, (5, 128))


def test_slope_codes_shift_inward_at_the_ends():
    assert ring_noise.slope_codes(128) == (120, 136)
    assert ring_noise.slope_codes(0) == (0, 16)
    assert ring_noise.slope_codes(3) == (0, 16)
    assert ring_noise.slope_codes(255) == (239, 255)
    assert ring_noise.slope_codes(250) == (239, 255)
    for bad in (-1, 256):
        with pytest.raises(RingNoiseError):
            ring_noise.slope_codes(bad)


def test_vbp_slope_at_fine_0_reads_the_codes_above():
    # the table bends at code 16, so a slope read about code 0 itself would differ
    steps = np.where(np.arange(256) < 16, 300e-6, 900e-6)
    table = np.tile(500.0 * np.exp(np.concatenate(([0.0], np.cumsum(steps[:-1])))), (16, 1))
    readings = [("v(xring.vbp)", 0.5460), ("v(xring.vbp)", 0.5440)]
    assert ring_noise.vbp_slope(readings, table, (5, 0)) == pytest.approx(16 * 300e-6 / -2e-3, rel=1e-6)


# deck parts

def test_cell_subcircuits_renamed():
    text = ring_noise.cell_subcircuits()
    assert ".subckt noise_delay_cell " in text and ".subckt noise_delay_stage " in text
    assert ".subckt noise_tap_dummy " in text
    assert " delay_stage" not in text.replace("noise_delay_stage", "")
    with pytest.raises(RingNoiseError):
        ring_noise.cell_subcircuits(".subckt delay_stage a b\n.ends\n")


def test_wire_cards():
    extracted = "\n".join([".subckt delay_ring r3p r3n", "C0 r3p r3n 4f", "C1 r3p 0 20f", "C2 r3n 0 19f",
                           "C3 xring3_midp xring3_midn 1f", "C4 xring3_midp 0 11f", "C5 xring3_midn 0 11f", ".ends"])
    cards = ring_noise.wire_cards(extracted).splitlines()
    assert "cw_out_p outp 0 2.0000e-14" in cards
    assert "cw_out_pn outp outn 4.0000e-15" in cards
    assert "cw_mid_n xcell.midn 0 1.1000e-14" in cards
    with pytest.raises(RingNoiseError):
        ring_noise.wire_cards(extracted.replace("xring3_mid", "xring9_mid"))
