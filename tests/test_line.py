import re
from types import SimpleNamespace

import numpy as np
import pytest

from kosrin import line, prbs, spice, stimulus


# spacing error

def test_spacing_error_known_answer():
    assert line.spacing_error_pct([250e-12, 262.5e-12, 250e-12]) == pytest.approx(5.0, abs=1e-9)
    assert line.spacing_error_pct([250e-12, 250e-12, 230e-12]) == pytest.approx(8.0, abs=1e-9)


@pytest.mark.parametrize("spacings", [[240e-12, 250e-12, 270e-12], [270e-12, 250e-12, 240e-12]])
def test_spacing_error_takes_the_worst_pair_in_either_order(spacings):
    assert line.spacing_error_pct(spacings) == pytest.approx(8.0, abs=1e-9)


def test_spacing_error_early_and_late_count_alike():
    assert line.spacing_error_pct([225e-12, 260e-12, 250e-12]) == pytest.approx(10.0, abs=1e-9)
    assert line.spacing_error_pct([275e-12, 240e-12, 250e-12]) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("spacings", [[], [250e-12, 250e-12], [250e-12] * 4, [250e-12, np.nan, 250e-12],
                                      [250e-12, -250e-12, 250e-12], [250e-12, 0.0, 250e-12], [[250e-12] * 3]])
def test_spacing_error_refuses_garbled_input(spacings):
    with pytest.raises(ValueError):
        line.spacing_error_pct(spacings)


def test_spacing_error_refuses_text():
    with pytest.raises(ValueError):
        line.spacing_error_pct(["250p", "250p", "250p"])


# current search

def test_current_for_a_straight_ring():
    currents = np.array([200e-6, 330e-6, 500e-6])
    assert line.current_for(currents, currents * 1.6e6) == pytest.approx(312.5e-6, rel=1e-9)
    assert line.current_for([300e-6, 320e-6], [480.0, 512.0]) == pytest.approx(312.5e-6, rel=1e-9)


def test_current_for_a_bending_ring():
    mhz = np.array([320.0, 470.0, 650.0])
    currents = 1e-6 * (0.4 * mhz + 2e-4 * mhz ** 2)
    assert line.current_for(currents, mhz) == pytest.approx(1e-6 * (200 + 50), rel=1e-9)


def test_current_for_ignores_the_probe_order():
    currents = [200e-6, 330e-6, 500e-6]
    mhz = [312.0, 470.0, 655.0]
    forward = line.current_for(currents, mhz)
    assert line.current_for(currents[::-1], mhz[::-1]) == pytest.approx(forward, rel=1e-12)
    assert line.current_for([330e-6, 200e-6, 500e-6], [470.0, 312.0, 655.0]) == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize("currents, mhz", [
    ([200e-6, 330e-6, 500e-6], [470.0, 400.0, 655.0]),       # slows down on the way
    ([200e-6, 330e-6, 500e-6], [655.0, 470.0, 312.0]),       # runs backwards
    ([200e-6, 200e-6, 500e-6], [312.0, 312.0, 655.0]),       # repeated probe
    ([200e-6, 330e-6, 500e-6], [312.0, np.nan, 655.0]),
    ([200e-6, 330e-6], [312.0, 470.0, 655.0]),
    ([330e-6], [470.0]),
    ([100e-6, 120e-6], [150.0, 170.0]),                      # 500 MHz far beyond the probes
    ([-200e-6, 330e-6, 500e-6], [312.0, 470.0, 655.0]),
])
def test_current_for_refuses_bad_probes(currents, mhz):
    with pytest.raises(ValueError):
        line.current_for(currents, mhz)


# stimulus and deck

def points(source):
    """(time, volts) rows of one PWL source's text."""
    words = [float(word) for line in source.splitlines() if line.startswith("+ ") for word in line[2:].split()
             if word != ")"]
    return np.array(words).reshape(-1, 2)


def test_prbs_input_levels_and_edges():
    vdd, first = 1.8, 17e-9
    text, end = line.prbs_sources(vdd, line.UI, first, prbs.prbs7(127))
    assert end == pytest.approx(first + 127 * line.UI)
    positive, negative = (points(block) for block in text.split("\nvinn "))
    assert set(np.round(positive[:, 1], 4)) == {1.65, 1.45}
    assert np.allclose(positive[:, 1] + negative[:, 1], 2 * vdd - 0.5)

    bits = prbs.prbs7(127)
    changes = np.count_nonzero(np.diff(bits))
    assert positive.shape[0] == 1 + 2 * changes
    ramps = positive[2::2, 0] - positive[1::2, 0]
    assert np.allclose(ramps, stimulus.RAMP)
    middles = (positive[1::2, 0] + positive[2::2, 0]) / 2
    expected = first + line.UI * (np.flatnonzero(np.diff(bits)) + 1)
    assert np.allclose(middles, expected)


def test_prbs_input_first_bit_high_drives_the_positive_side_up():
    text, _ = line.prbs_sources(1.8, line.UI, 10e-9, [1, 0, 1])
    first = re.search(r"vinp inp_src 0 pwl\(\n\+ (\S+) (\S+)", text)
    assert float(first.group(2)) == pytest.approx(1.65)


def test_deck_names_every_port_in_the_schematic_order(tmp_path):
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdd=1.8)
    deck = line.bench_deck(corner, "probe", "itail vdd vbn dc 300u", line.held_input(1.8), 40e-9, ["clk", *line.TAPS],
                           tmp_path / "probe.txt")
    schematic = (spice.ROOT / "spice" / "delay_ring.sp").read_text()
    ports = re.search(r"^\.subckt delay_ring (.+)$", schematic, re.M).group(1).split()
    instance = re.search(r"^xdut (.+) delay_ring$", deck, re.M).group(1).split()
    assert [port if port != "vss" else "0" for port in ports] == instance
    for net in ("t0", "t1", "t2", "t3", "clk"):
        assert re.search(rf"^let {net} = v\({net}p\)-v\({net}n\)$", deck, re.M)
    preamps = re.findall(r"^xpre\d (\S+) (\S+) \S+ \S+ vbn_smp vdd 0 preamp$", deck, re.M)
    assert preamps == [(f"{tap}p", f"{tap}n") for tap in line.TAPS]
    assert re.findall(r"^x\S+ (\S+) (\S+) ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n vbn_clk vdd 0 clock_buffer$", deck,
                      re.M) == [("clkp", "clkn")]
    for block in ("preamp", "clock_buffer"):
        assert re.search(rf"^\.include \S+/spice/{block}\.sp$", deck, re.M)
    assert deck.startswith("* Drawn delay_ring")
