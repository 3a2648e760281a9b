"""Loop parameters"""

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

BANDS = range(16)
CODES = range(4)


class ParamsError(ValueError):
    pass


@dataclass
class LoopParams:
    """Block figures at one corner, in SI units.

    pfd_gain is the fine path's charge per second of phase offset at pump
    code 01 (an equivalent current in A), as the pfd bench fits it outside
    the dead zone. range_enter_duty and range_leave_duty are fractions of a
    reference period, and range_enter_duty_acq4 and range_leave_duty_acq4 the
    same thresholds with acq4 high, where the range detector filters the pulses
    of the divided sequential detector. reset_delay_s is the sequential detector's reset pulse,
    and fine_bleed_a the fine pump's bleed from vctrl in fine mode.
    """

    corner: str
    run: str
    vdd: float
    fref_hz: float
    bands: dict
    fine_up_a: list
    fine_dn_a: list
    coarse_up_a: list
    coarse_dn_a: list
    dead_zone_s: float
    pfd_gain: float
    range_enter_duty: float
    range_leave_duty: float
    range_enter_duty_acq4: float
    range_leave_duty_acq4: float
    range_tau_s: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    divider_max_hz: float
    temp_c: float = 27.0
    reset_delay_s: float = 0.0
    fine_bleed_a: float = 0.0
    tuned_bands: list = None
    tuning: str = "every band"

    def __post_init__(self):
        check(self)


POSITIVE = ("vdd", "fref_hz", "pfd_gain", "range_tau_s", "r1_ohm", "c1_f", "c2_f", "divider_max_hz")
NON_NEGATIVE = ("dead_zone_s", "reset_delay_s")
PUMPS = ("fine_up_a", "fine_dn_a", "coarse_up_a", "coarse_dn_a")


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ParamsError(f"{name} is not a number")
    if not math.isfinite(float(value)):
        raise ParamsError(f"{name} is not finite")
    return float(value)


def check(params):
    """Raise ParamsError unless every field is present, typed and in range."""
    for name in ("corner", "run"):
        if not isinstance(getattr(params, name), str) or not getattr(params, name):
            raise ParamsError(f"{name} must be a non-empty string")
    for name in POSITIVE:
        if _number(getattr(params, name), name) <= 0:
            raise ParamsError(f"{name} must be positive")
    for name in NON_NEGATIVE:
        if _number(getattr(params, name), name) < 0:
            raise ParamsError(f"{name} must not be negative")
    _number(params.temp_c, "temp_c")
    _number(params.fine_bleed_a, "fine_bleed_a")

    # Pump currents, one a code
    for name in PUMPS:
        values = getattr(params, name)
        if not isinstance(values, (list, tuple)) or len(values) != len(CODES):
            raise ParamsError(f"{name} must hold {len(CODES)} currents")
        if any(_number(value, name) <= 0 for value in values):
            raise ParamsError(f"{name} must be positive at every code")
        setattr(params, name, [float(value) for value in values])

    # Range detector thresholds, undivided and divided
    for suffix in ("", "_acq4"):
        enter = _number(getattr(params, f"range_enter_duty{suffix}"), f"range_enter_duty{suffix}")
        leave = _number(getattr(params, f"range_leave_duty{suffix}"), f"range_leave_duty{suffix}")
        if not 0 < enter < leave < 1:
            raise ParamsError(f"range thresholds{' with acq4' if suffix else ''} must satisfy "
                              "0 < enter < leave < 1")

    # Tuning curves
    # A set may carry only the bands that were tuned
    if not isinstance(params.bands, dict) or not params.bands:
        raise ParamsError("bands must hold one or more bands")
    strays = [band for band in params.bands if isinstance(band, bool) or band not in BANDS]
    if strays:
        raise ParamsError(f"band {strays[0]!r} is not one of bands {BANDS.start} to {BANDS.stop - 1}")
    if params.tuned_bands is None:
        params.tuned_bands = sorted(int(band) for band in params.bands)
    if not isinstance(params.tuned_bands, (list, tuple)) or sorted(params.bands) != list(params.tuned_bands):
        raise ParamsError(f"tuned_bands {params.tuned_bands!r} does not list the bands the set carries")
    params.tuned_bands = [int(band) for band in params.tuned_bands]
    if not isinstance(params.tuning, str) or not params.tuning:
        raise ParamsError("tuning must say how the bands were chosen")
    curves = {}
    for band, curve in params.bands.items():
        if len(curve) != 2:
            raise ParamsError(f"band {band} must be (vctrl, frequency)")
        try:
            vctrl, frequency = (np.asarray(values, dtype=float) for values in curve)
        except (TypeError, ValueError) as error:
            raise ParamsError(f"band {band} is not numeric") from error
        if vctrl.ndim != 1 or vctrl.size < 2 or vctrl.shape != frequency.shape:
            raise ParamsError(f"band {band} needs two or more points of each")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
            raise ParamsError(f"band {band} holds a value that is not finite")
        if np.any(np.diff(vctrl) <= 0):
            raise ParamsError(f"band {band}: vctrl is not strictly increasing")
        if np.any(frequency <= 0):
            raise ParamsError(f"band {band}: a frequency is not positive")

        # A ring caught in another mode shows as a curve that falls back
        if np.any(np.diff(frequency) <= 0):
            raise ParamsError(f"band {band}: the frequency does not rise with vctrl at every point")
        curves[int(band)] = (vctrl, frequency)
    params.bands = curves
    return params


def to_dict(params):
    data = asdict(params)
    data["bands"] = {str(band): {"vctrl_v": [float(v) for v in vctrl], "freq_hz": [float(f) for f in frequency]}
                     for band, (vctrl, frequency) in params.bands.items()}
    return data


def from_dict(data):
    if not isinstance(data, dict):
        raise ParamsError("parameters must be a JSON object")
    # Every field is required in a file, the defaulted ones too
    names = {field.name for field in fields(LoopParams)}
    missing = sorted(names - set(data))
    if missing:
        raise ParamsError(f"missing fields: {', '.join(missing)}")
    unknown = sorted(set(data) - names)
    if unknown:
        raise ParamsError(f"unknown fields: {', '.join(unknown)}")
    values = dict(data)

    # Bands come back with string keys
    bands = values["bands"]
    if not isinstance(bands, dict):
        raise ParamsError("bands must be an object")
    curves = {}
    for key, curve in bands.items():
        try:
            band = int(key)
        except ValueError as error:
            raise ParamsError(f"band key {key!r} is not an integer") from error
        if not isinstance(curve, dict) or set(curve) != {"vctrl_v", "freq_hz"}:
            raise ParamsError(f"band {key} must hold vctrl_v and freq_hz")
        curves[band] = (curve["vctrl_v"], curve["freq_hz"])
    values["bands"] = curves
    return LoopParams(**values)


def save(params, path):
    check(params)
    Path(path).write_text(json.dumps(to_dict(params), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} does not exist")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not valid JSON: {error}") from error
    return from_dict(data)
