"""Synthetic loop parameters for the model tests"""

import numpy as np

from model.params import LoopParams

VCTRL = np.round(np.arange(0.3, 1.51, 0.1), 3)


# Band 6 runs at 805 MHz at 0.9 V, where the loop step tests lock it at 800 MHz
BASE_HZ = 480e6 * 1.09 ** 6 / 1.044 ** 6


def band_curves(base_hz=BASE_HZ, step=1.044, gain_per_v=0.5, bands=range(16)):
    """Sixteen bands whose frequency rises by gain_per_v in log per volt around 0.9 V."""
    return {band: (VCTRL.copy(), base_hz * step ** band * np.exp(gain_per_v * (VCTRL - 0.9)))
            for band in bands}


def params(**changes):
    values = dict(corner="tt", run="synthetic", vdd=1.8, fref_hz=100e6, bands=band_curves(),
                  fine_up_a=[15e-6, 20e-6, 25e-6, 30e-6], fine_dn_a=[15e-6, 20e-6, 25e-6, 30e-6],
                  coarse_up_a=[37.5e-6, 50e-6, 62.5e-6, 75e-6], coarse_dn_a=[37.5e-6, 50e-6, 62.5e-6, 75e-6],
                  dead_zone_s=5e-12, pfd_gain=20e-6, range_enter_duty=0.2, range_leave_duty=0.35,
                  range_enter_duty_acq4=0.05, range_leave_duty_acq4=0.0875, range_tau_s=150e-9, r1_ohm=15e3, c1_f=25e-12, c2_f=1e-12, divider_max_hz=2e9,
                  temp_c=27.0, reset_delay_s=200e-12, fine_bleed_a=0.0)
    values.update(changes)
    return LoopParams(**values)
