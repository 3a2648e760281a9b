"""Charge pump and range detector figure tests"""

import pytest

from sukvane import pumpcalc
from sukvane.benches import pump, range as range_bench
from sukvane.pumpcalc import PumpCalcError

PF = 1e-12
NS = 1e-9


# average_current

def test_average_current_known_charge():
    # 20 uA for 40 ns into 100 pF raises the node by 8 mV
    value = pumpcalc.average_current(100 * PF, 0.9, 0.908, 0.9, 0.9, 40 * NS)
    assert value == pytest.approx(20e-6, rel=1e-9)


def test_average_current_sign_follows_the_step():
    assert pumpcalc.average_current(100 * PF, 0.9, 0.892, 0.9, 0.9, 40 * NS) == pytest.approx(-20e-6)


def test_average_current_removes_idle_drift():
    # The idle copy fell 0.4 mV, so the pump gave 0.4 mV more than the step shows
    value = pumpcalc.average_current(100 * PF, 0.9, 0.908, 0.9, 0.8996, 40 * NS)
    assert value == pytest.approx(21e-6, rel=1e-6)


@pytest.mark.parametrize("arguments", [
    (0, 0.9, 0.908, 0.9, 0.9, 40 * NS),
    (100 * PF, 0.9, 0.908, 0.9, 0.9, 0),
    (100 * PF, None, 0.908, 0.9, 0.9, 40 * NS),
    (100 * PF, "x", 0.908, 0.9, 0.9, 40 * NS),
    (100 * PF, 0.9, float("nan"), 0.9, 0.9, 40 * NS),
])
def test_average_current_rejects_bad_input(arguments):
    with pytest.raises(PumpCalcError):
        pumpcalc.average_current(*arguments)


# window_deviation_pct

def test_window_deviation_picks_the_worst_end_either_way():
    assert pumpcalc.window_deviation_pct({0.5: 18e-6, 0.9: 20e-6, 1.3: 21e-6}, 0.9) == pytest.approx(10.0)
    assert pumpcalc.window_deviation_pct({0.5: 21e-6, 0.9: 20e-6, 1.3: 18e-6}, 0.9) == pytest.approx(10.0)


def test_window_deviation_flat_is_zero():
    assert pumpcalc.window_deviation_pct({0.5: 5e-6, 0.9: 5e-6, 1.3: 5e-6}, 0.9) == 0.0


def test_window_deviation_rejects_missing_middle():
    with pytest.raises(PumpCalcError):
        pumpcalc.window_deviation_pct({0.5: 1e-6, 1.3: 1e-6}, 0.9)
    with pytest.raises(PumpCalcError):
        pumpcalc.window_deviation_pct({}, 0.9)
    with pytest.raises(PumpCalcError):
        pumpcalc.window_deviation_pct({0.5: 1e-6, 0.9: 0.0}, 0.9)


# ratio_range

def test_ratio_range_known_values_in_both_orders():
    fine = {0: 15e-6, 1: 20e-6}
    assert pumpcalc.ratio_range({0: 37.5e-6, 1: 54e-6}, fine) == pytest.approx((2.5, 2.7))
    assert pumpcalc.ratio_range({0: 40.5e-6, 1: 50e-6}, fine) == pytest.approx((2.5, 2.7))


def test_ratio_range_is_coarse_over_fine():
    low, high = pumpcalc.ratio_range({1: 50e-6}, {1: 20e-6})
    assert low == pytest.approx(2.5) and high == pytest.approx(2.5)


def test_ratio_range_rejects_unequal_codes_and_zero():
    with pytest.raises(PumpCalcError):
        pumpcalc.ratio_range({0: 1e-6, 1: 2e-6}, {0: 1e-6})
    with pytest.raises(PumpCalcError):
        pumpcalc.ratio_range({0: 1e-6}, {0: 0.0})
    with pytest.raises(PumpCalcError):
        pumpcalc.ratio_range({}, {})


# switching_duty

def test_switching_duty_down_sweep():
    duties = [30, 25, 20, 15, 10]
    assert pumpcalc.switching_duty(duties, [0, 0, 0, 1, 1], 1) == pytest.approx(17.5)


def test_switching_duty_up_sweep():
    duties = [10, 20, 30, 40]
    assert pumpcalc.switching_duty(duties, [1, 1, 1, 0], 0) == pytest.approx(35.0)


def test_switching_duty_takes_the_first_change():
    assert pumpcalc.switching_duty([30, 20, 10, 5], [0, 1, 0, 1], 1) == pytest.approx(25.0)


def test_switching_duty_rejects_bad_sweeps():
    with pytest.raises(PumpCalcError):
        pumpcalc.switching_duty([30, 20, 10], [0, 0, 0], 1)
    with pytest.raises(PumpCalcError):
        pumpcalc.switching_duty([30, 20, 10], [1, 1, 1], 1)
    with pytest.raises(PumpCalcError):
        pumpcalc.switching_duty([30, 20], [0], 1)
    with pytest.raises(PumpCalcError):
        pumpcalc.switching_duty([30, 20, 10], [0, 0.5, 1], 1)


# logic_state

def test_logic_state_levels():
    assert pumpcalc.logic_state(0.05, 1.8) == 0
    assert pumpcalc.logic_state(1.75, 1.8) == 1
    with pytest.raises(PumpCalcError):
        pumpcalc.logic_state(0.9, 1.8)
    with pytest.raises(PumpCalcError):
        pumpcalc.logic_state("high", 1.8)


# pump summary figures

def pump_figures(fine=20.0, coarse=50.0, slope=0.0, swap=False):
    """Deck figures of both pumps at every code and level, scaled 0.75 to 1.5 over codes."""
    figures = {}
    for pump, base in (("fine", fine), ("coarse", coarse)):
        for code, scale in enumerate((0.75, 1.0, 1.25, 1.5)):
            for level in (500, 900, 1300):
                for direction in ("up", "dn"):
                    value = base * scale * (1 + slope * (level - 900) / 400)
                    if direction == "dn":
                        value *= 1.02 if swap else 0.98
                    figures[f"{pump}_{direction}_c{code}_{level}_ua"] = [value]
    figures["fine_up_ua"] = [fine]
    return figures


def test_pump_summary_known_ratio_and_deviation():
    print("checking the pump summary on known currents")
    result = pump.summary(pump_figures(slope=0.05))
    assert result["ratio_min"] == pytest.approx(2.5)
    assert result["ratio_max"] == pytest.approx(2.5)
    assert result["window_dev_pct"] == pytest.approx(5.0)
    assert result["up_dn_mismatch_pct"] == pytest.approx(100 / 0.98 - 100)


def test_pump_summary_mismatch_in_both_orders():
    low = pump.summary(pump_figures(swap=False))["up_dn_mismatch_pct"]
    high = pump.summary(pump_figures(swap=True))["up_dn_mismatch_pct"]
    assert low == pytest.approx(2.0408, rel=1e-3)
    assert high == pytest.approx(1.9608, rel=1e-3)


def test_pump_summary_ratio_picks_the_worst_code():
    figures = pump_figures()
    figures["coarse_up_c3_900_ua"] = [20.0 * 1.5 * 2.7]
    figures["coarse_dn_c0_900_ua"] = [20.0 * 0.75 * 0.98 * 2.3]
    result = pump.summary(figures)
    assert result["ratio_min"] == pytest.approx(2.3)
    assert result["ratio_max"] == pytest.approx(2.7)


def test_pump_summary_missing_or_repeated_current_fails():
    figures = pump_figures()
    del figures["coarse_dn_c2_1300_ua"]
    with pytest.raises(PumpCalcError):
        pump.summary(figures)
    figures = pump_figures()
    figures["fine_up_c1_900_ua"] = [20.0, 21.0]
    with pytest.raises(PumpCalcError):
        pump.summary(figures)
    with pytest.raises(PumpCalcError):
        pump.summary({name: value for name, value in pump_figures().items() if "_900_" not in name})


# range detector thresholds

def range_figures(enter=19, leave=35, vdd=1.8, reverse=False, enter_acq4=475, leave_acq4=875):
    """lc at the end of every step of all four sweeps, fine mode from enter down and up to leave.

    The divided mode's duties are in hundredths of a percent, as the deck names them."""
    names = [(f"lc_down_{duty}", vdd if duty <= enter else 0.01) for duty in range(26, 11, -1)]
    names += [(f"lc_up_{duty}", 0.01 if duty >= leave else vdd) for duty in range(28, 43)]
    names += [(f"lc_acq4_down_{duty}", vdd if duty <= enter_acq4 else 0.01) for duty in range(600, 375, -25)]
    names += [(f"lc_acq4_up_{duty}", 0.01 if duty >= leave_acq4 else vdd) for duty in range(750, 1000, 25)]
    if reverse:
        names.reverse()
    figures = {name: [value] for name, value in names}
    figures["preset_lc_max"] = [0.02]
    figures["ripple_mv"] = [28.0]
    return figures


def test_range_thresholds_known_steps():
    print("checking range thresholds on known sweeps")
    result = range_bench.thresholds(range_figures(), 1.8)
    assert result == {"enter_fine_pct": 19.5, "leave_fine_pct": 34.5, "enter_fine_acq4_pct": 4.875,
                      "leave_fine_acq4_pct": 8.625, "preset_ok": 1}


def test_range_thresholds_do_not_follow_print_order():
    result = range_bench.thresholds(range_figures(enter=17, leave=38, reverse=True), 1.8)
    assert result["enter_fine_pct"] == 17.5 and result["leave_fine_pct"] == 37.5


def test_range_divided_thresholds_are_read_apart_from_the_normal_ones():
    print("checking the divided sweeps against their own steps")
    result = range_bench.thresholds(range_figures(enter_acq4=425, leave_acq4=950, reverse=True), 1.8)
    assert result["enter_fine_acq4_pct"] == 4.375 and result["leave_fine_acq4_pct"] == 9.375
    assert result["enter_fine_pct"] == 19.5 and result["leave_fine_pct"] == 34.5


def test_range_preset_that_lets_lc_rise_is_flagged():
    figures = range_figures()
    figures["preset_lc_max"] = [1.2]
    assert range_bench.thresholds(figures, 1.8)["preset_ok"] == 0


@pytest.mark.parametrize("change", ["mid", "missing_preset", "one_step", "repeated", "never", "acq4_missing",
                                    "acq4_mid", "acq4_never"])
def test_range_thresholds_bad_input_fails(change):
    figures = range_figures()
    if change == "mid":
        figures["lc_down_20"] = [0.9]
    elif change == "missing_preset":
        del figures["preset_lc_max"]
    elif change == "one_step":
        figures = {name: value for name, value in figures.items() if not name.startswith("lc_up") or name == "lc_up_30"}
    elif change == "repeated":
        figures["lc_up_30"] = [1.8, 0.0]
    elif change == "never":
        figures = range_figures(enter=5)
    elif change == "acq4_missing":
        figures = {name: value for name, value in figures.items() if not name.startswith("lc_acq4_down")}
    elif change == "acq4_mid":
        figures["lc_acq4_up_800"] = [0.9]
    elif change == "acq4_never":
        figures = range_figures(leave_acq4=2000)
    with pytest.raises(PumpCalcError):
        range_bench.thresholds(figures, 1.8)
