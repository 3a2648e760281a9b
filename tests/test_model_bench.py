"""Model bench arithmetic"""

import numpy as np
import pytest

from sukvane.benches import model as bench


def test_time_constant_of_a_known_rise():
    print("checking the range detector's time constant fit ...")
    time = np.linspace(0, 1.2e-6, 1201)
    for tau in (75e-9, 150e-9):
        value = np.where(time > 100e-9, 1.8 * (1 - np.exp(-(time - 100e-9) / tau)), 0.0)
        assert bench.rc_time_constant(time, value, 100e-9, 1.8) == pytest.approx(tau, rel=0.01)


def test_time_constant_refuses_a_flat_or_short_trace():
    time = np.linspace(0, 1.2e-6, 1201)
    with pytest.raises(bench.BenchError):
        bench.rc_time_constant(time, np.zeros_like(time), 100e-9, 1.8)
    with pytest.raises(bench.BenchError):
        bench.rc_time_constant(time[:5], time[:5], 100e-9, 1.8)
    with pytest.raises(bench.BenchError):
        bench.rc_time_constant(time, time, 100e-9, 0.0)


def test_tuning_points_hold_the_preset_levels():
    points = bench.tuning_points(1.71)
    for level in (0.57, 0.855, 1.14):
        assert min(abs(point - level) for point in points) < 1e-9
    assert points[0] == pytest.approx(0.5) and points[-1] == pytest.approx(1.3)
    assert np.all(np.diff(points) > 0)


def test_pump_codes_read_every_code_and_fail_on_a_gap():
    figures = {"pump": {f"fine_up_c{code}_900_ua": [10.0 + code, 15.0 + 5 * code] for code in range(4)}}
    assert bench.pump_codes(figures, "fine", "up") == pytest.approx([15e-6, 20e-6, 25e-6, 30e-6])
    del figures["pump"]["fine_up_c2_900_ua"]
    with pytest.raises(bench.BenchError):
        bench.pump_codes(figures, "fine", "up")


def test_other_temperatures():
    assert bench.other_temperatures(27.0) == [-40.0, 125.0]
    assert bench.other_temperatures(125.0) == [-40.0]
    assert bench.other_temperatures(-40.0) == [125.0]


def test_code_names():
    assert [bench.code_name(code) for code in range(4)] == ["00", "01", "10", "11"]


def test_nearest_allowed_code_only_stands_in_for_a_failed_search():
    from model.search import SearchResult
    assert bench.nearest_allowed_code(SearchResult(5, 2, [], 40, False, 1.2)) == 2
    assert bench.nearest_allowed_code(SearchResult(5, None, [], 60, True, 0.45)) == 0
    assert bench.nearest_allowed_code(SearchResult(5, None, [], 10, True, 2.1)) == 3
    assert bench.nearest_allowed_code(SearchResult(5, None, [], -3, True)) is None


def block_figures_of(fine_ua=20.0):
    """Deck figures as the block decks print them, near the plan's first values."""
    scales = (0.75, 1.0, 1.25, 1.5)
    pump = {f"{name}_{direction}_c{code}_900_ua": [current * scales[code]]
            for name, current in (("fine", fine_ua), ("coarse", 2.5 * fine_ua))
            for direction in ("up", "dn") for code in range(4)}
    pump["fine_leak_ua"] = [0.0]
    return {"pump": pump,
            "pfd": {"dead_zone_ps": [5.0], "pfd_gain_ua": [20.0], "reset_gate_to_release_ps": [200.0]},
            "range": {"enter_fine_pct": [20.0], "leave_fine_pct": [35.0], "enter_fine_acq4_pct": [4.9],
                      "leave_fine_acq4_pct": [8.6]},
            "range_tau_s": 150e-9,
            "filter": {"r1_kohm": [15.0], "c1_pf": [25.0], "c2_pf": [1.0]},
            "div": {"max_clock_mhz": [2000.0]}}


def fake_simulator(asked):
    """Sixteen bands 4.4% apart with Kvco/f of 0.3 /V, recording the bands it runs."""
    def simulate(bands, levels, wave):
        asked.extend(bands)
        return {band: (np.array(levels), np.array([480e6 * 1.044 ** band * np.exp(0.3 * (level - 0.9))
                                                   for level in levels])) for band in bands}
    return simulate


def test_model_search_tunes_a_band_the_floor_counts_left_out():
    print("checking that the model's search tunes what it asks for ...")
    from sukvane import search_tuning
    asked = []
    simulate = fake_simulator(asked)
    tuning = search_tuning.Tuning(vdd=1.8)
    search_tuning.measure_bands(tuning, simulate, [8])
    result = bench.model_search(block_figures_of(), tuning, simulate, 1.8, "tt", 27.0, "test", 7)
    print(f"asked for {asked}, chose band {result.band}")
    assert asked[0] == 8 and len(asked) == len(set(asked)) > 1
    assert {band for band, _, _ in result.counts} <= set(asked)
    assert not result.cal_fail and result.band == 9


def test_model_parameters_name_the_tuned_bands():
    from sukvane import search_tuning
    tuning = search_tuning.tune_search(fake_simulator([]), 1.8)
    params = bench.build_params(block_figures_of(), tuning.curves(), 1.8, "tt", 27.0, "test")
    assert params.tuned_bands == tuning.bands() and len(params.tuned_bands) < 16
    assert "one-count error" in params.tuning
    with pytest.raises(Exception, match="was not tuned"):
        untuned = min(set(range(16)) - set(tuning.bands()))
        bench.SampledLoop(params).set_controls(untuned, 8, 1, False, False, True, 1)


def half_edge_simulator(asked):
    """fake_simulator with band 12 at 128.5 edges at half of VDD, half an edge above its count."""
    plain = fake_simulator(asked)

    def simulate(bands, levels, wave):
        curves = plain(bands, levels, wave)
        if 12 in curves:
            vctrl, frequency = curves[12]
            curves[12] = (vctrl, frequency * 128.5 * 6.25e6 / float(np.interp(0.9, vctrl, frequency)))
        return curves
    return simulate


def test_model_search_tunes_what_a_one_count_error_reaches():
    # Band 12 counts 128.5 edges at half of VDD, so one edge more drops it and tries band 10
    from sukvane import search_tuning
    asked = []
    simulate = half_edge_simulator(asked)
    tuning = search_tuning.Tuning(vdd=1.8)
    search_tuning.measure_bands(tuning, simulate, [8])
    result = bench.model_search(block_figures_of(), tuning, simulate, 1.8, "tt", 27.0, "test", 8)
    print(f"asked for {asked}, chose band {result.band}")
    assert [entry[0] for entry in result.counts[:2]] == [8, 12]
    assert 10 in asked and len(asked) == len(set(asked))


def test_model_search_without_moves_tunes_fewer_bands():
    # Band 12 sits half an edge above its count, as in the test above, so only a moved count reaches 10
    from sukvane import search_tuning
    runs = {}
    for moves in (False, True):
        asked = []
        simulate = half_edge_simulator(asked)
        tuning = search_tuning.Tuning(vdd=1.8)
        search_tuning.measure_bands(tuning, simulate, [8])
        result = bench.model_search(block_figures_of(), tuning, simulate, 1.8, "tt", 27.0, "test", 8, moves=moves)
        runs[moves] = (result, asked)
        print(f"moves {moves}: asked for {asked}, chose band {result.band}")
    assert runs[False][0].band == runs[True][0].band
    assert 10 not in runs[False][1] and 10 in runs[True][1]
    assert set(runs[False][1]) < set(runs[True][1])


def test_rows_tuning_names_what_was_left_out():
    from sukvane import search_tuning
    tuning = search_tuning.tune_search(fake_simulator([]), 1.8, errors=False)
    params = bench.build_params(block_figures_of(), tuning.curves(), 1.8, "tt", 27.0, "test", bench.ROWS_TUNING)
    assert "one-count error" not in params.tuning and params.tuned_bands == tuning.bands()


def test_an_unknown_option_is_refused():
    with pytest.raises(SystemExit):
        bench.main(["--recrd"])


def test_model_parameters_take_the_divided_thresholds():
    from sukvane import search_tuning
    tuning = search_tuning.tune_search(fake_simulator([]), 1.8)
    params = bench.build_params(block_figures_of(), tuning.curves(), 1.8, "tt", 27.0, "test")
    assert params.range_enter_duty == pytest.approx(0.2) and params.range_leave_duty == pytest.approx(0.35)
    assert params.range_enter_duty_acq4 == pytest.approx(0.049)
    assert params.range_leave_duty_acq4 == pytest.approx(0.086)

    # A range deck without the divided thresholds stops the bench
    figures = block_figures_of()
    del figures["range"]["leave_fine_acq4_pct"]
    with pytest.raises(bench.BenchError, match="leave_fine_acq4_pct"):
        bench.build_params(figures, tuning.curves(), 1.8, "tt", 27.0, "test")


def test_divided_runs_add_four_periods_of_starts():
    from test_model_cases import params
    near, divided = bench.lock_starts(params())
    assert near == pytest.approx([(k - 4) * 1.25e-9 for k in range(8)])
    assert divided[:8] == near
    assert divided[8:] == pytest.approx([(k - 4) * 5e-9 for k in range(8)])
