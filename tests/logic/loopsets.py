"""Loop parameter sets for the logic testbench"""

import copy
import os
from pathlib import Path

import numpy as np

from model.loop import Curve
from model.params import LoopParams, load

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")


def corner(name):
    """Parameters that the model bench recorded at a corner.

    LOGIC_PARAMS_DIR may name another folder of model_params_CORNER.json files
    while the recorded ones are missing. The logic bench never sets it.
    """
    folder = Path(os.environ.get("LOGIC_PARAMS_DIR", CASES))
    return load(folder / f"model_params_{name}.json")


def development():
    """A hand-made set near the plan's typical figures, for work on the testbench.

    Sixteen bands from 440 to 1214 MHz at 0.9 V in steps of 7%, each with Kvco/f of
    0.33 /V at 0.9 V, pumps of 20 and 50 uA at code 01, R1 15 kOhm, C1 25 pF, C2 1 pF.
    """
    vctrl = [round(0.1 * k, 1) for k in range(19)]
    bands = {}
    for band in range(16):
        centre = 440e6 * 1.07 ** band
        bands[band] = (vctrl, [centre * (1 + 0.33 * (v - 0.9)) for v in vctrl])
    scale = (0.75, 1.0, 1.25, 1.5)
    return LoopParams(
        corner="tt", run="hand-made development set", vdd=1.8, fref_hz=100e6, bands=bands,
        fine_up_a=[20e-6 * s for s in scale], fine_dn_a=[20e-6 * s for s in scale],
        coarse_up_a=[50e-6 * s for s in scale], coarse_dn_a=[50e-6 * s for s in scale],
        dead_zone_s=5e-12, pfd_gain=20e-6, range_enter_duty=0.2, range_leave_duty=0.35,
        range_enter_duty_acq4=0.05, range_leave_duty_acq4=0.0875, range_tau_s=150e-9, r1_ohm=15e3, c1_f=25e-12, c2_f=1e-12, divider_max_hz=1.6e9,
        reset_delay_s=200e-12)


def with_bands(params, bands, run):
    """A copy of a set's block figures with other tuning curves."""
    result = copy.deepcopy(params)
    result.bands = copy.deepcopy(bands)
    result.tuned_bands = sorted(bands)
    result.tuning = "synthetic curves"
    result.run = f"{params.run}, with {run}"
    return result


def frequency(params, band, vctrl):
    """Frequency of a band at vctrl, through the model's own curve."""
    return float(Curve(*params.bands[band])(vctrl))


def scaled(params, factor):
    """A copy with every band's frequency multiplied by factor."""
    result = copy.deepcopy(params)
    result.bands = {band: (np.array(vctrl), np.array(freq) * factor)
                    for band, (vctrl, freq) in params.bands.items()}
    result.run = f"{params.run}, bands scaled by {factor:.4f}"
    return result


def band_scaled(params, band, factor):
    """A copy with one band's frequency multiplied by factor."""
    if band not in params.bands:
        raise ValueError(f"band {band!r} is not in the set")
    result = copy.deepcopy(params)
    vctrl, freq = params.bands[band]
    result.bands[band] = (np.array(vctrl), np.array(freq) * factor)
    result.run = f"{params.run}, band {band} scaled by {factor:.4f}"
    return result


def nominal_gain(params, gain_per_volt=0.33):
    """A copy with every band's slope about half of VDD scaled so that its Kvco/f there is
    gain_per_volt, the gain that pump code 01 is sized for."""
    result = copy.deepcopy(params)
    middle = params.vdd / 2
    bands = {}
    for band, (vctrl, freq) in params.bands.items():
        curve = Curve(vctrl, freq)
        centre = float(curve(middle))
        factor = gain_per_volt / (curve.slope(middle) / centre)
        bands[band] = (np.array(vctrl), centre + (np.array(freq) - centre) * factor)
    result.bands = bands
    result.run = f"{params.run}, Kvco/f set to {gain_per_volt} /V at {middle:.2f} V"
    return result


def band_flattened(params, band, factor):
    """A copy with one band's slope about half of VDD multiplied by factor."""
    if band not in params.bands:
        raise ValueError(f"band {band!r} is not in the set")
    result = copy.deepcopy(params)
    vctrl, freq = np.array(params.bands[band][0]), np.array(params.bands[band][1])
    centre = frequency(params, band, params.vdd / 2)
    result.bands[band] = (vctrl, centre + (freq - centre) * factor)
    result.run = f"{params.run}, band {band} slope scaled by {factor:.3f}"
    return result


def flattened(params, factor):
    """A copy with every band's slope about half of VDD multiplied by factor."""
    result = copy.deepcopy(params)
    middle = params.vdd / 2
    bands = {}
    for band, (vctrl, freq) in params.bands.items():
        vctrl, freq = np.array(vctrl), np.array(freq)
        centre = frequency(params, band, middle)
        bands[band] = (vctrl, centre + (freq - centre) * factor)
    result.bands = bands
    result.run = f"{params.run}, slopes scaled by {factor:.3f}"
    return result
