"""Charge pump and range detector figures"""

import math


class PumpCalcError(ValueError):
    pass


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise PumpCalcError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise PumpCalcError(f"{name} is not finite")
    return number


def average_current(capacitance, start, end, idle_start, idle_end, on_time):
    """Current that a pulse train put into a capacitor, less what an idle copy drifted.

    The result is positive for charge into the capacitor."""
    capacitance = _number(capacitance, "capacitance")
    on_time = _number(on_time, "on_time")
    if capacitance <= 0 or on_time <= 0:
        raise PumpCalcError("capacitance and on_time must be positive")
    step = _number(end, "end") - _number(start, "start")
    drift = _number(idle_end, "idle_end") - _number(idle_start, "idle_start")
    return capacitance * (step - drift) / on_time


def window_deviation_pct(currents, middle):
    """Largest deviation, in percent, of the currents from the one at middle.

    currents maps vctrl to current."""
    if not currents:
        raise PumpCalcError("no currents")
    if middle not in currents:
        raise PumpCalcError(f"no current at {middle} V")
    reference = _number(currents[middle], "middle current")
    if reference == 0:
        raise PumpCalcError("the middle current is zero")
    return max(abs(_number(value, f"current at {level} V") - reference) / abs(reference) * 100
               for level, value in currents.items())


def ratio_range(coarse, fine):
    """Lowest and highest coarse/fine ratio over codes present in both maps."""
    codes = sorted(set(coarse) & set(fine))
    if not codes or set(coarse) != set(fine):
        raise PumpCalcError("coarse and fine hold different codes")
    ratios = []
    for code in codes:
        denominator = _number(fine[code], f"fine current at code {code}")
        if denominator == 0:
            raise PumpCalcError(f"fine current at code {code} is zero")
        ratios.append(_number(coarse[code], f"coarse current at code {code}") / denominator)
    return min(ratios), max(ratios)


def switching_duty(duties, states, target):
    """Duty at which a stepped sweep first reaches the state target.

    duties are the step values in sweep order and states the settled output
    (0 or 1) at the end of each step. The result is the midpoint between the
    last step that did not reach target and the first that did."""
    if len(duties) != len(states) or len(duties) < 2:
        raise PumpCalcError("duties and states must be of one length, two or more")
    if target not in (0, 1):
        raise PumpCalcError("target must be 0 or 1")
    if states[0] == target:
        raise PumpCalcError("the sweep starts in the target state")
    for index in range(1, len(states)):
        if states[index] not in (0, 1):
            raise PumpCalcError(f"state {states[index]!r} is not 0 or 1")
        if states[index] == target:
            return (_number(duties[index - 1], "duty") + _number(duties[index], "duty")) / 2
    raise PumpCalcError("the sweep never reached the target state")


def logic_state(voltage, vdd):
    """0 or 1 for a settled logic voltage, or an error in between."""
    voltage, vdd = _number(voltage, "voltage"), _number(vdd, "vdd")
    if voltage < 0.2 * vdd:
        return 0
    if voltage > 0.8 * vdd:
        return 1
    raise PumpCalcError(f"{voltage:.3f} V is no logic level")
