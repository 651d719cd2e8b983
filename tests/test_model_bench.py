import numpy as np
import pytest

from kosrin import model_bench, model_params


def lock_text(times, handovers):
    lines = []
    for index, (lock_us, handover) in enumerate(zip(times, handovers)):
        ppm = -300 if index < 16 else 300
        lines.append(f"case band {index % 16} ppm {ppm:+d} lock_us {lock_us:.4f} handover_ppm {handover:.1f} "
                     f"state 4 failure 0")
    return "\n".join(lines)


def test_lock_picks_the_worst_in_both_orders():
    times = [10.0] * 32
    handovers = [100.0] * 32
    times[3], handovers[3] = 31.5, -420.0
    times[20], handovers[20] = 12.0, 380.0
    rows = model_bench.case_rows(lock_text(times, handovers), model_bench.LOCK_ROW)
    assert model_bench.lock_figures(rows) == (31.5, -420.0, 0)
    assert model_bench.lock_figures(rows[::-1]) == (31.5, -420.0, 0)


def test_a_band_that_never_locks_counts_as_the_limit():
    times = [10.0] * 32
    times[7] = -1.0
    rows = model_bench.case_rows(lock_text(times, [0.0] * 32), model_bench.LOCK_ROW)
    assert model_bench.lock_figures(rows) == (model_bench.LIMIT_US, 0.0, 1)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.lock_figures(rows[:20])


def jtol_rows(errors):
    text = "\n".join(f"case sj_uipp {0.1 + 0.05 * k:.3f} errors {count} bits 100000 locked 1"
                     for k, count in enumerate(errors))
    return model_bench.case_rows(text, model_bench.JTOL_ROW)


def test_jitter_tolerance_is_the_last_clean_step():
    assert model_bench.jitter_tolerance(jtol_rows([0, 0, 0, 0, 3])) == (pytest.approx(0.25), 100000)


def test_jitter_tolerance_needs_a_bracket():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.jitter_tolerance(jtol_rows([0, 0, 0]))
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.jitter_tolerance([])


def test_errors_at_the_first_amplitude_tolerate_nothing():
    assert model_bench.jitter_tolerance(jtol_rows([2, 0, 0, 5])) == (0.0, 100000)


def test_dither_known_answer():
    ui = 500.0
    k = np.arange(5000)
    wobble = 0.03 * ui * np.sin(2 * np.pi * k / 97)
    edges = 1000.0 + 4 * ui * k + wobble
    assert model_bench.dither_ui(edges, ui) == (pytest.approx(0.06, rel=0.03), 19)
    # a steady frequency offset is not dither
    drifting = 1000.0 + 4 * ui * (1 + 50e-6) * k + wobble
    assert model_bench.dither_ui(drifting, ui)[0] == pytest.approx(0.06, rel=0.03)
    assert model_bench.dither_ui(edges + 2 * wobble, ui)[0] == pytest.approx(0.18, rel=0.03)


def test_dither_over_its_span_only():
    # a slow swing of 0.4 UIpp over the whole record moves by about 0.04 UI in a 1024-UI window
    ui = 500.0
    k = np.arange(10240)
    slow = 0.2 * ui * np.sin(2 * np.pi * k / 10240)
    fast = 0.01 * ui * np.sign(np.sin(2 * np.pi * k / 56))
    dither, windows = model_bench.dither_ui(1000.0 + 4 * ui * k + slow + fast, ui)
    assert windows == 40
    assert 0.02 < dither < 0.07
    phase, edge_ui = model_bench.locked_phase(1000.0 + 4 * ui * k + slow + fast, ui)
    assert edge_ui == pytest.approx(4.0)
    assert np.ptp(phase) > 0.3


def test_dither_takes_the_worst_window_in_either_order():
    ui = 500.0
    k = np.arange(4096)
    calm = 0.005 * ui * np.sin(2 * np.pi * k / 50)
    rough = 0.04 * ui * np.sin(2 * np.pi * k / 50)
    early = np.where(k < 256, rough, calm)
    late = np.where(k >= 4096 - 256, rough, calm)
    for wobble in (early, late):
        assert model_bench.dither_ui(1000.0 + 4 * ui * k + wobble, ui) == (pytest.approx(0.08, rel=0.03), 16)


def test_dither_refuses_garbled_edges():
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.dither_ui([1.0, 3.0, 2.0] * 10, 500.0)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.dither_ui([1.0, 2.0], 500.0)
    # too short a record for eight windows
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.dither_ui(1000.0 + 2000.0 * np.arange(1000), 500.0)


def test_figures_of_refuses_a_garbled_line():
    assert model_bench.figures_of("figure band 7\nfigure fine 12\n") == {"band": 7.0, "fine": 12.0}
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.figures_of("figure band seven\n")


def test_simulated_bits_from_the_end_time():
    text = "- Verilator: $finish at 1.5ms; walltime 1 s"
    assert model_bench.simulated_bits(text) == pytest.approx(3e6)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.simulated_bits("no end")


def test_ctle_eye_of_the_synthetic_channels(tmp_path):
    from kosrin import prbs
    bits = prbs.prbs7(200)
    open_path = model_params.write(tmp_path / "open.params", model_params.synthetic(250, 16))
    closed_path = model_params.write(tmp_path / "closed.params", model_params.synthetic(250, 30))
    assert model_bench.ctle_eye_mv(open_path, 4, bits, 500e-12) > 200
    assert model_bench.ctle_eye_mv(closed_path, 4, bits, 500e-12) < 0


def test_ber_estimate_open_and_closed_eyes():
    open_eye = model_params.synthetic(250, 16)
    assert model_bench.ber_estimate(open_eye, 4, 0.05) == model_bench.BER_FLOOR
    closed = model_params.synthetic(250, 30)
    assert model_bench.ber_estimate(closed, 4, 0.05) > -2


def test_ber_estimate_follows_the_noise():
    noisy = dict(model_params.synthetic(250, 16), sampler_noise_mv=40.0)
    noisier = dict(noisy, sampler_noise_mv=80.0)
    quiet, loud = model_bench.ber_estimate(noisy, 4, 0.05), model_bench.ber_estimate(noisier, 4, 0.05)
    assert model_bench.BER_FLOOR < quiet < loud < 0


def test_a_case_without_hand_over_is_left_out():
    times = [10.0] * 32
    times[5] = -1.0
    text = lock_text(times, [120.0] * 32).replace("handover_ppm 120.0 state 4 failure 0\ncase band 6",
                                                  "handover_ppm nan state 8 failure 3\ncase band 6", 1)
    rows = model_bench.case_rows(text, model_bench.LOCK_ROW)
    assert model_bench.lock_figures(rows) == (model_bench.LIMIT_US, 120.0, 1)


def drift_run(held=1, errors=0, bits=640000, low=120, high=140, **more):
    printed = dict(ready=1, failure=0, drift_us=300, drift_held=held, drift_errors=errors, drift_bits=bits,
                   drift_fine_min=low, drift_fine_max=high, drift_band=7, drift_state=7 if held else 8,
                   drift_failure=0 if held else 10)
    if not held:
        printed["drift_lost_us"] = 120.5
    printed.update(more)
    return printed


def test_drift_figures_sum_and_take_the_smaller_held():
    held, lost = drift_run(errors=0, bits=640000), drift_run(held=0, errors=35, bits=58096, low=101, high=255)
    for runs in ({-40.0: held, 125.0: lost}, {-40.0: lost, 125.0: held}):
        figures = model_bench.drift_figures(runs)
        assert figures["drift_held"] == 0
        assert figures["drift_errors"] == 35
        assert figures["drift_bits"] == 640000 + 58096
    figures = model_bench.drift_figures({-40.0: held, 125.0: lost})
    assert figures["drift_to_n40_held"] == 1 and figures["drift_to_125_held"] == 0
    assert (figures["drift_to_125_fine_min"], figures["drift_to_125_fine_max"]) == (101, 255)
    assert figures["drift_to_125_lost_us"] == 120.5 and "drift_to_n40_lost_us" not in figures
    assert model_bench.drift_figures({-40.0: held, 25.0: held})["drift_held"] == 1


@pytest.mark.parametrize("name", model_bench.DRIFT_FIGURES + ["ready"])
def test_drift_figures_refuse_a_missing_figure(name):
    printed = drift_run()
    del printed[name]
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.drift_figures({-40.0: drift_run(), 125.0: printed})


@pytest.mark.parametrize("garbled", [dict(drift_held=0.5), dict(drift_bits=0), dict(drift_errors=-1),
                                     dict(drift_fine_min=150), dict(drift_fine_max=256), dict(drift_held=0)])
def test_drift_figures_refuse_garbled_figures(garbled):
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.drift_figures({-40.0: drift_run(), 125.0: drift_run(**garbled)})
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.drift_figures({})


def test_no_drift_figures_without_training():
    assert model_bench.drift_figures({-40.0: drift_run(ready=0, failure=6), 125.0: drift_run()}) == {}


@pytest.mark.parametrize("temperature, targets", [(25, (-40, 125)), (125, (-40, 25)), (-40, (125, 25))])
def test_drift_targets_from_the_header(tmp_path, temperature, targets):
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.option seed=1\n.temp {temperature}\n.param vdd=1.8\n")
    assert model_bench.drift_targets(header) == (temperature, targets)
    header.write_text(".temp 85\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.drift_targets(header)
