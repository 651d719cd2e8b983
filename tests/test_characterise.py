import re
from pathlib import Path
from types import SimpleNamespace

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


def test_ring_table_pinned_by_scaling():
    currents = linear_currents()
    law = lambda current: 500 * (current / 100e-6) ** 0.8
    points = {code: law(currents[code]) for code in characterise.ring_codes(currents)}
    free = characterise.ring_params(points, currents)["ring_mhz"]
    pin_code = characterise.target_code(points, currents)

    # a pin 0.4 % high moves every code by the same factor, so the fine LSB keeps the points' slope
    pinned = characterise.ring_params(points, currents, pin=(pin_code, 1.004 * free[pin_code]))["ring_mhz"]
    assert pinned[pin_code] == pytest.approx(1.004 * free[pin_code], rel=1e-12)
    assert pinned / free == pytest.approx(np.full_like(free, 1.004), rel=1e-12)
    band = pin_code[0]
    assert pinned[band, 255] / pinned[band, 0] == pytest.approx(free[band, 255] / free[band, 0], rel=1e-12)

    # a low pin scales down, not up
    lower = characterise.ring_params(points, currents, pin=(pin_code, 0.99 * free[pin_code]))["ring_mhz"]
    assert lower[0, 0] == pytest.approx(0.99 * free[0, 0], rel=1e-12)


def test_ring_table_refuses_a_garbled_pin():
    currents = linear_currents()
    law = lambda current: 500 * (current / 100e-6) ** 0.8
    points = {code: law(currents[code]) for code in characterise.ring_codes(currents)}
    with pytest.raises(characterise.CharacteriseError):
        characterise.ring_params(points, currents, pin=((5, 100), float("nan")))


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


def test_bias_block_reads_every_code_and_drops_each_plot(tmp_path, monkeypatch):
    law = lambda band, fine: 60e-6 + 6e-6 * band + 100e-9 * fine * (1 + 0.05 * band)

    def fake_run(deck, folder, name):
        levels, printed = {}, []
        lines = deck[deck.index(".control"):].splitlines()
        for index, line in enumerate(lines):
            if found := re.fullmatch(r"alter v(band|fine)(\d) dc = (\S+)", line):
                levels[found.group(1), int(found.group(2))] = float(found.group(3)) > 0.9
            elif line == "op":
                assert lines[index + 2] == "destroy all"
                band = sum(levels["band", bit] << bit for bit in range(4))
                fine = sum(levels["fine", bit] << bit for bit in range(8))
                printed.append(f"i(vsense) = {-law(band, fine)!r}")
        (Path(folder) / "bias_currents.txt").write_text("\n".join(printed) + "\n")
        return ""

    monkeypatch.setattr(characterise.spice, "run", fake_run)
    corner = SimpleNamespace(vdd=1.8, header="header.spice", netlist="cells.spice")
    table = characterise.bias_block(corner, tmp_path)
    for band, fine in [(0, 0), (0, 77), (3, 128), (9, 1), (15, 255)]:
        assert table[band, fine] == pytest.approx(law(band, fine), rel=1e-9)


# Ring table at another temperature

HEADER = """* tt_025C_1v80
.lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1 reltol=1e-4 tnom=27
.temp 25
.param vdd=1.8
"""


def test_header_rewritten_to_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    assert characterise.header_temperature(header) == 25
    copy = characterise.temperature_header(header, -40, tmp_path / "cold.spice")
    assert characterise.header_temperature(copy) == -40
    assert copy.read_text() == HEADER.replace(".temp 25", ".temp -40")
    assert header.read_text() == HEADER


def test_header_temperature_as_an_option(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 25\n", "").replace("reltol=1e-4", "reltol=1e-4\n+ temp=125"))
    assert characterise.header_temperature(header) == 125
    copy = characterise.temperature_header(header, 25, tmp_path / "warm.spice")
    assert "+ temp=25 tnom=27" in copy.read_text()


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""),
                                  HEADER + ".temp 125\n",
                                  HEADER.replace("tnom=27", "temp=27"),
                                  HEADER.replace(".temp 25", ".temp 25 125"),
                                  HEADER.replace(".temp 25", ".temp {t_hot}")])
def test_header_without_exactly_one_temperature_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(characterise.CharacteriseError):
        characterise.temperature_header(header, -40, tmp_path / "cold.spice")
    assert not (tmp_path / "cold.spice").exists()


def test_temperature_labels():
    assert [characterise.temperature_label(value) for value in (-40.0, 25.0, 125)] == ["n40", "25", "125"]


def test_other_temperature_takes_the_corners_pin_scale():
    currents = linear_currents()
    law = lambda current: 500 * (current / 100e-6) ** 0.8
    points = {code: law(currents[code]) for code in characterise.ring_codes(currents)}
    pin_code = characterise.target_code(points, currents)
    free = characterise.ring_params(points, currents)["ring_mhz"]
    pinned = characterise.ring_params(points, currents, pin=(pin_code, 1.004 * free[pin_code]))
    assert pinned["ring_check"]["pin_ratio"] == pytest.approx(1.004, rel=1e-12)

    # the ring 8 % slower at every current, scaled as the corner's pin scaled its own
    slow = {code: 0.92 * value for code, value in points.items()}
    table = characterise.temperature_table(slow, currents, pinned["ring_check"])["ring_mhz"]
    assert table / pinned["ring_mhz"] == pytest.approx(np.full_like(free, 0.92), rel=1e-9)


def test_target_code_takes_the_nearest_across_a_gap():
    currents = linear_currents(step=5e-9)
    law = lambda current: 500 * (current / 100e-6) ** 0.8
    points = {code: law(currents[code]) for code in characterise.ring_codes(currents)}
    band, fine = characterise.target_code(points, currents)
    table = characterise.frequency_of_current(points, currents)(currents)
    assert abs(table[band, fine] - 500) == pytest.approx(np.min(np.abs(table - 500)))


# Samplers and deserializer

def latch_run(input_v, device_v=0.0, kind="rise", gain=10.0, tau=25e-12, edge=0.55e-9, dt=1e-12):
    """A latch that tracks with a gain until its clock edge and then regenerates from its imbalance."""
    t = np.arange(0, edge + 0.4e-9, dt)
    imbalance = gain * (input_v + device_v)
    out = np.where(t < edge, imbalance, imbalance * np.exp((t - edge) / tau))
    ck = (t - edge) * (1 if kind == "rise" else -1)
    return dict(t=t, ck=ck, rise=out if kind == "rise" else np.zeros_like(t), fall=out if kind == "fall" else np.zeros_like(t))


@pytest.mark.parametrize("kind", ["rise", "fall"])
def test_offset_sensitivities_known_answer(kind):
    systematic = 30e-6
    base = latch_run(-systematic, kind=kind)
    step = latch_run(characterise.OFFSET_STEP - systematic, kind=kind)
    # a threshold that moves the balance by 0.8 of itself, and one that moves it the other way by 0.3
    moved = [latch_run(-systematic, 0.8 * characterise.VTH_STEP, kind=kind),
             latch_run(-systematic, -0.3 * characterise.VTH_STEP, kind=kind)]
    # the balanced run from the other sign of the earlier decisions sits 20 uV further
    other = latch_run(-systematic - 20e-6, kind=kind)
    found = characterise.offset_sensitivities(base, other, step, moved, [characterise.VTH_STEP] * 2, kind)
    assert found["sensitivities"] == pytest.approx([-0.8, 0.3], abs=1e-3)
    assert found["systematic"] == pytest.approx(systematic + 10e-6, rel=1e-3)
    assert found["kick_mv"] == pytest.approx(0.02, rel=1e-3)
    # swapped runs give the other order
    found = characterise.offset_sensitivities(base, other, step, moved[::-1], [characterise.VTH_STEP] * 2, kind)
    assert found["sensitivities"] == pytest.approx([0.3, -0.8], abs=1e-3)


def test_offset_sensitivities_refuse_a_latch_past_its_linear_range():
    base = latch_run(0.0)
    step = latch_run(characterise.OFFSET_STEP)
    with pytest.raises(characterise.CharacteriseError):
        characterise.offset_sensitivities(base, base, step, [latch_run(0.0, 40 * characterise.VTH_STEP)],
                                          [characterise.VTH_STEP], "rise")
    # a step that never grows
    with pytest.raises(characterise.CharacteriseError):
        characterise.offset_sensitivities(base, base, latch_run(0.0), [base], [characterise.VTH_STEP], "rise")


def test_offset_sigma_adds_in_quadrature():
    assert characterise.offset_sigma_mv([1.0, -0.5], [3e-3, 8e-3], [1, 1]) == pytest.approx(5.0)
    # a device that stands for its mirror as well counts twice
    assert characterise.offset_sigma_mv([1.0, -0.5], [3e-3, 8e-3], [2, 1]) == pytest.approx(34 ** 0.5)


KIT_CARDS = """
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt+sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc}
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.020*8/l+0.980)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__nfet_01v8_lvt
"""


def kit_files(tmp_path, cards=KIT_CARDS, factor="1"):
    (tmp_path / "models_global.spice").write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n")
    (tmp_path / "models_fet.spice").write_text(cards)
    header = tmp_path / "header.spice"
    header.write_text(f".param mismatch_factor={factor}\n.include {tmp_path / 'models_global.spice'}\n"
                      f".include {tmp_path / 'models_fet.spice'}\n")
    return header


def test_vth_sigma_from_the_kit(tmp_path):
    kit = characterise.kit_mismatch(kit_files(tmp_path))
    # 5.456 mV um over the root of 4 x 0.15 um2
    assert characterise.vth_sigma(kit, "sky130_fd_pr__nfet_01v8_lvt", 4, 0.15, 1) == pytest.approx(7.044e-3, rel=1e-3)
    assert characterise.vth_sigma(kit, "sky130_fd_pr__nfet_01v8_lvt", 16, 0.15, 1) == pytest.approx(3.522e-3, rel=1e-3)
    kit = characterise.kit_mismatch(kit_files(tmp_path, factor="2"))
    assert characterise.vth_sigma(kit, "sky130_fd_pr__nfet_01v8_lvt", 4, 0.15, 1) == pytest.approx(14.09e-3, rel=1e-3)


def test_vth_sigma_refuses_a_card_it_does_not_know(tmp_path):
    changed = KIT_CARDS.replace("/sqrt(l*w*mult)}", "/sqrt(l*w)}")
    kit = characterise.kit_mismatch(kit_files(tmp_path, changed))
    with pytest.raises(characterise.CharacteriseError):
        characterise.vth_sigma(kit, "sky130_fd_pr__nfet_01v8_lvt", 4, 0.15, 1)
    # a second mismatch term would be left out, so it stops the characterisation
    doubled = KIT_CARDS.replace("* + deltox", "+ deltox")
    kit = characterise.kit_mismatch(kit_files(tmp_path, doubled))
    with pytest.raises(characterise.CharacteriseError):
        characterise.vth_sigma(kit, "sky130_fd_pr__nfet_01v8_lvt", 4, 0.15, 1)
    header = tmp_path / "bare.spice"
    header.write_text(f".include {tmp_path / 'models_fet.spice'}\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.kit_mismatch(header)


def test_resistor_sigma_weights_head_and_body():
    kit = dict(factor=1.0, constants={"sw_mm_sky130_fd_pr__res_generic_po_head": 6.3e-2,
                                      "sw_mm_sky130_fd_pr__res_high_po": 2.06e-2},
               cards={"sky130_fd_pr__res_high_po": "".join(characterise.RESISTOR_MISMATCH["sky130_fd_pr__res_high_po"][1])})
    sigma = characterise.resistor_sigma(kit, "sky130_fd_pr__res_high_po", 1, 4, 1, 300.0, 900.0)
    assert sigma == pytest.approx(((300 * 0.063) ** 2 + (900 * 0.0103) ** 2) ** 0.5 / 1200, rel=1e-6)


def test_block_devices_reads_sizes():
    text = """.subckt preamp dp dn op on vbn vdd vss
xpairp on fp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 $ 4.8 um2
xloadp vdd op vss sky130_fd_pr__res_high_po w=1 l=7
cj_wellp fp vdd 20f
.ends preamp
.subckt other a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""
    assert characterise.block_devices(text, "preamp") == [
        ("xpairp", "sky130_fd_pr__nfet_01v8_lvt", 16.0, 0.3, 1.0, ("on", "fp", "tail", "vss")),
        ("xloadp", "sky130_fd_pr__res_high_po", 1.0, 7.0, 1.0, ("vdd", "op", "vss"))]
    with pytest.raises(characterise.CharacteriseError):
        characterise.block_devices(text.replace("nfet_01v8_lvt", "pfet_01v8_hvt"), "preamp")
    with pytest.raises(characterise.CharacteriseError):
        characterise.block_devices(text, "missing")


LATCH = """.subckt cml_latch dp dn ckp ckn qp qn vbn_smp vdd vss
xrp vdd qp vss sky130_fd_pr__res_high_po w=1 l=1.14
xrn vdd qn vss sky130_fd_pr__res_high_po w=1 l=1.14
xm1 qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xm2 qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xm5 track ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xm6 hold ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xm7 tail vbn_smp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
.ends cml_latch
"""


def test_block_devices_reads_the_first_of_repeated_definitions():
    # a cell netlist repeats a shared child, and ngspice keeps its first definition
    other = LATCH.replace("w=40 l=0.5", "w=20 l=0.5")
    devices = characterise.block_devices(LATCH + other, "cml_latch")
    assert devices == characterise.block_devices(LATCH, "cml_latch")
    assert devices[-1][2] == 40.0


def test_mirrored_pairs_only_true_images():
    # the clock pair and the tail are their own images and move no offset
    kept = characterise.mirrored(characterise.block_devices(LATCH, "cml_latch"))
    assert [(device[0], copies) for device, copies in kept] == [("xrp", 2), ("xm1", 2)]
    # a resized half is no longer an image, so both halves are measured
    resized = LATCH.replace("xm2 qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=4", "xm2 qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=5")
    kept = characterise.mirrored(characterise.block_devices(resized, "cml_latch"))
    assert [(device[0], copies) for device, copies in kept] == [("xrp", 2), ("xm1", 1), ("xm2", 1)]
    # a load on one half alone has no image and is measured by itself
    skewed = LATCH.replace(".ends cml_latch", "xextra vdd qp vss sky130_fd_pr__res_high_po w=1 l=4\n.ends cml_latch")
    kept = characterise.mirrored(characterise.block_devices(skewed, "cml_latch"))
    assert ("xextra", 1) in [(device[0], copies) for device, copies in kept]


def test_noise_rms_known_answer():
    frequency = np.geomspace(1e6, 20e9, 200)
    # white 10 nV/rtHz at the output through a single pole at 1 GHz, gain 4
    output = 10e-9 / np.sqrt(1 + (frequency / 1e9) ** 2)
    data = dict(time=frequency, onoise_spectrum=output, inoise_spectrum=output / 4)
    expected = 10e-9 * np.sqrt(1e9 * np.arctan(20.0)) / 4
    assert characterise.noise_rms(data) == pytest.approx(expected, rel=0.02)
    with pytest.raises(characterise.CharacteriseError):
        characterise.noise_rms(dict(time=frequency, onoise_spectrum=output, inoise_spectrum=output * 4))
    flat = np.full(frequency.size, 10e-9)
    with pytest.raises(characterise.CharacteriseError):
        characterise.noise_rms(dict(time=frequency, onoise_spectrum=flat, inoise_spectrum=flat / 4))


def test_read_noise(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency  onoise_spectrum  inoise_spectrum\n 1e6 2e-7 5e-8\n 2e6 1e-7 2.5e-8\n")
    data = characterise.read_noise(path)
    assert list(data["time"]) == [1e6, 2e6]
    path.write_text(" time  v(a)\n 1e6 2e-7\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_noise(path)
    path.write_text(" frequency  onoise_spectrum  inoise_spectrum\n 1e6 2e-7 nope\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_noise(path)


def test_read_resistances_and_bounds(tmp_path):
    path = tmp_path / "resistances.txt"
    path.write_text("@r.xpre.xloadp.rhead[resistance] = 2.99e+02\n@r.xpre.xloadp.rbody[resistance] = 2.35e+03\n")
    assert characterise.read_resistances(path)["@r.xpre.xloadp.rbody[resistance]"] == 2350.0
    path.write_text("@r.xpre.xloadp.rhead[resistance] = oops\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_resistances(path)
    bounds = tmp_path / "bounds.txt"
    bounds.write_text("low_rise = 4.8e-10\nhigh_rise = 4.83e-10\nlow_fall = 1.48e-09\nhigh_fall = 1.483e-09\n")
    assert characterise.read_bounds(bounds)["high_fall"] == 1.483e-9
    bounds.write_text("low_rise = 4.8e-10\nhigh_rise = 4.83e-10\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_bounds(bounds)


def aperture_trace(rise_at, fall_at, ring_rise=characterise.RING_RISE):
    t = np.arange(0, 2.0e-9, 1e-12)
    ring = np.where((t > ring_rise) & (t < ring_rise + 1e-9), 0.3, -0.3) * 1.0
    tap = np.where((t > rise_at) & (t < fall_at), 0.3, -0.3) * 1.0
    return {"time": t, "v(ring_p)": ring / 2, "v(ring_n)": -ring / 2, "v(tap_p)": tap / 2, "v(tap_n)": -tap / 2}


def bounds_about(rise_at, fall_at):
    span = (characterise.APERTURE_RANGE[1] - characterise.APERTURE_RANGE[0]) / 2 ** characterise.APERTURE_PASSES
    return dict(low_rise=rise_at - span / 2, high_rise=rise_at + span / 2, low_fall=fall_at - span / 2,
                high_fall=fall_at + span / 2)


def test_aperture_known_answer():
    rise_at = characterise.RING_RISE + 40e-12
    fall_at = characterise.RING_RISE + 1e-9 + 65e-12
    found = characterise.aperture(aperture_trace(rise_at, fall_at), bounds_about(rise_at, fall_at))
    assert found["rise"] == pytest.approx(40e-12, abs=1.5e-12)
    assert found["fall"] == pytest.approx(65e-12, abs=1.5e-12)


def test_aperture_refuses_a_search_at_its_range_end():
    rise_at = characterise.RING_RISE + characterise.APERTURE_RANGE[1] - 1e-13
    fall_at = characterise.RING_RISE + 1e-9 + 65e-12
    bounds = bounds_about(rise_at, fall_at)
    bounds["high_rise"] = characterise.RING_RISE + characterise.APERTURE_RANGE[1]
    with pytest.raises(characterise.CharacteriseError):
        characterise.aperture(aperture_trace(rise_at, fall_at), bounds)
    bounds = bounds_about(characterise.RING_RISE + 40e-12, fall_at)
    bounds["high_fall"] += 1e-9
    with pytest.raises(characterise.CharacteriseError):
        characterise.aperture(aperture_trace(characterise.RING_RISE + 40e-12, fall_at), bounds)


def regenerating_output(t, edges, levels, tau, intercept):
    """Second-latch output that reaches 80 % of its 300 mV swing at intercept - tau*ln(level/1 mV)."""
    out = np.zeros_like(t)
    for edge, level in zip(edges, levels):
        arrive = intercept - tau * np.log(abs(level) * 1e3)
        ramp = np.clip((t - edge) / (arrive / 0.8), 0, 1) * 0.3 * np.sign(level)
        inside = (t >= edge) & (t < edge + 1.95e-9)
        out[inside] = ramp[inside]
    return out


def test_regeneration_known_answer():
    t = np.arange(0, 14e-9, 0.5e-12)
    edges = 1e-9 + 2e-9 * np.arange(5)
    levels = np.array([32, -16, 8, -4, 2]) * 1e-3
    out = regenerating_output(t, edges, levels, 20e-12, 150e-12)
    tau, intercept = characterise.regeneration(t, out, edges, levels, 2e-9)
    assert tau == pytest.approx(20e-12, rel=0.02)
    assert intercept == pytest.approx(150e-12, rel=0.02)
    slow = regenerating_output(t, edges, levels, 40e-12, 300e-12)
    assert characterise.regeneration(t, slow, edges, levels, 2e-9)[0] == pytest.approx(40e-12, rel=0.02)


def test_regeneration_leaves_out_decisions_after_half_a_period():
    t = np.arange(0, 14e-9, 0.5e-12)
    edges = 1e-9 + 2e-9 * np.arange(5)
    levels = np.array([32, -16, 8, -4, 2]) * 1e-3
    # tau 90 ps: the 4 and 2 mV decisions land after 1 ns, as through the next clock phase
    out = regenerating_output(t, edges, levels, 90e-12, 400e-12)
    for edge in edges[3:]:
        late = (t >= edge) & (t < edge + 1.95e-9)
        out[late] = np.where(t[late] > edge + 1.07e-9, 0.3, 0.0) * np.sign(levels[list(edges).index(edge)])
    tau, intercept = characterise.regeneration(t, out, edges, levels, 2e-9)
    assert tau == pytest.approx(90e-12, rel=0.02)
    assert intercept == pytest.approx(400e-12, rel=0.02)

    # fewer than three decisions inside half a period can't give a fit
    for edge in edges[2:]:
        late = (t >= edge) & (t < edge + 1.95e-9)
        out[late] = np.where(t[late] > edge + 1.07e-9, 0.3, 0.0) * np.sign(levels[list(edges).index(edge)])
    with pytest.raises(characterise.CharacteriseError):
        characterise.regeneration(t, out, edges, levels, 2e-9)


def test_regeneration_refuses_times_that_do_not_follow_the_level():
    t = np.arange(0, 14e-9, 0.5e-12)
    edges = 1e-9 + 2e-9 * np.arange(5)
    levels = np.array([32, -16, 8, -4, 2]) * 1e-3
    # resolve times rising with the level
    out = regenerating_output(t, edges, levels[::-1] * np.array([-1, -1, -1, -1, -1]), 20e-12, 150e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.regeneration(t, out, edges, levels, 2e-9)


def test_sampler_window_from_the_smallest_input():
    assert characterise.sampler_window_ps(25.0, 300.0 * np.exp(-40), 300.0) == pytest.approx(1000.0)
    with pytest.raises(characterise.CharacteriseError):
        characterise.sampler_window_ps(-25.0, 1e-9, 300.0)


def word_trace(clock_delay=380e-12, output_delay=280e-12, vdd=1.8, fall_extra=0.0):
    t = np.arange(0, 13e-9, 1e-12)
    ck500_falls = characterise.RING_RISE + 1e-9 + 2e-9 * np.arange(6) + 250e-12
    clk250 = np.zeros_like(t)
    for k, fall in enumerate(ck500_falls):
        clk250[t >= fall + clock_delay + (fall_extra if k % 2 else 0.0)] = vdd if k % 2 == 0 else 0.0
    ck500 = np.where(np.mod(t - characterise.RING_RISE - 0.25e-9, 2e-9) < 1e-9, vdd, 0.0)
    data = {"time": t, "v(ck500)": ck500, "v(clk250)": clk250}
    clk_falls = ck500_falls[1::2] + clock_delay + fall_extra
    for k, name in enumerate(characterise.WORD_OUTPUTS):
        out = np.zeros_like(t)
        for j, fall in enumerate(clk_falls):
            out[t >= fall + output_delay + 2e-12 * k] = vdd if j % 2 == 0 else 0.0
        data[f"v({name})"] = out
    return data


def test_word_delays_known_answer():
    clock, output, spread, edges = characterise.word_delays(word_trace(), 1.8, 2e-9)
    assert clock == pytest.approx(380e-12, abs=2e-12)
    assert output == pytest.approx(280e-12 + 15e-12, abs=2e-12)
    assert spread == pytest.approx(30e-12, abs=2e-12)
    slow = characterise.word_delays(word_trace(clock_delay=600e-12, output_delay=150e-12), 1.8, 2e-9)
    assert slow[0] == pytest.approx(600e-12, abs=2e-12) and slow[1] == pytest.approx(165e-12, abs=2e-12)
    # a falling edge 40 ps later than the rising one: the mean, and each edge apart
    skewed = characterise.word_delays(word_trace(fall_extra=40e-12), 1.8, 2e-9)
    assert skewed[0] == pytest.approx(400e-12, abs=2e-12)
    assert skewed[3] == pytest.approx([380e-12, 420e-12], abs=2e-12)


def test_word_delays_refuse_a_silent_output():
    data = word_trace()
    data["v(e3)"] = np.zeros_like(data["time"])
    with pytest.raises(characterise.CharacteriseError):
        characterise.word_delays(data, 1.8, 2e-9)
    data = word_trace()
    data["v(clk250)"] = np.zeros_like(data["time"])
    with pytest.raises(characterise.CharacteriseError):
        characterise.word_delays(data, 1.8, 2e-9)


def converter_trace(delay, vdd=1.8):
    t = np.arange(0, 9e-9, 1e-12)
    ring = np.where(np.mod(t - characterise.RING_RISE, 2e-9) < 1e-9, 0.3, -0.3)
    ring[t < characterise.RING_RISE] = -0.3
    ck500 = np.where(np.mod(t - characterise.RING_RISE - delay, 2e-9) < 1e-9, vdd, 0.0)
    ck500[t < characterise.RING_RISE + delay] = 0.0
    return {"time": t, "v(ring_p)": ring / 2, "v(ring_n)": -ring / 2, "v(ck500)": ck500}


def test_converter_delay_known_answer():
    assert characterise.converter_delay(converter_trace(250e-12), 1.8, 2e-9) == pytest.approx(250e-12, abs=1.5e-12)
    assert characterise.converter_delay(converter_trace(400e-12), 1.8, 2e-9) == pytest.approx(400e-12, abs=1.5e-12)
    silent = converter_trace(250e-12)
    silent["v(ck500)"] = np.zeros_like(silent["time"])
    with pytest.raises(characterise.CharacteriseError):
        characterise.converter_delay(silent, 1.8, 2e-9)


def test_compression_limit_known_answer():
    # eye = 1000 / S reads 10 mV at S = 100 and 50 mV at S = 20
    assert characterise.compression_limit(10.0, lambda s: 1000.0 / s, 10.0, 1000.0) == pytest.approx(100.0, rel=0.01)
    assert characterise.compression_limit(50.0, lambda s: 1000.0 / s, 10.0, 1000.0) == pytest.approx(20.0, rel=0.01)


def test_compression_limit_takes_the_linear_end_just_under_it():
    # the least compression's eye is 1 mV, and 0.995 mV lies 0.5 % under it
    assert characterise.compression_limit(0.995, lambda s: 1000.0 / s, 10.0, 1000.0) == 1000.0


@pytest.mark.parametrize("target", [0.98, 150.0])
def test_compression_limit_refuses_a_target_out_of_reach(target):
    # 0.98 mV is 2 % under the least compression's 1 mV, and 150 mV over the most compression's 100 mV
    with pytest.raises(characterise.CharacteriseError, match="no CTLE compression"):
        characterise.compression_limit(target, lambda s: 1000.0 / s, 10.0, 1000.0)


def test_ctle_fit_holds_the_settled_level_of_the_run_before_the_step(monkeypatch):
    # a 40 % tail of 20 ns leaves the run short of its level, and the fit keeps the DC level the run starts from
    dt = 2.0
    t = np.arange(0, 19500.0, dt)
    age = np.maximum(t - 6000.0, 0)
    rise = np.where(age > 0, 1 - 0.6 * np.exp(-age / 300.0) - 0.4 * np.exp(-age / 20000.0), 0.0)
    steps = np.array([-200.0 + 400.0 * rise] * model_params.BOOSTS)
    monkeypatch.setattr(characterise, "prbs_eye_mv", lambda t, v, bits: 100.0)
    params = characterise.ctle_params(steps, dt, (t * 1e-12, steps[0]), np.array([0, 1] * 50))
    limit = params["ctle_limit_mv"]
    assert params["tail_mv"][0][0] == pytest.approx(2 * limit * np.arctanh(200.0 / limit), rel=1e-6)
    assert 2 * limit * np.arctanh(200.0 / limit) > 400.0
