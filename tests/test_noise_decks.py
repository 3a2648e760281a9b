"""Noise deck tests"""

import numpy as np
import pytest

from sukvane import noise_decks, spice

POINTS = [[1.28, 1.27, 1.52, 0.98], [1.09, 1.40, 1.61, 0.91]]


def test_stage_deck_holds_one_stage_a_point():
    print("checking the ring stage deck")
    text = noise_decks.ring_stage_deck("* includes", 1.8, POINTS, {"vbf": 0.84, "vbn": 0.85, "vbp": 0.86})
    assert text.count("sky130_fd_pr__nfet_01v8") == 4 * len(POINTS)
    assert text.count("sky130_fd_pr__pfet_01v8_lvt") == 4 * len(POINTS)
    assert "Xin1b_1 p1_1 p4_1 t1_1 vss" in text
    assert "hsense_1 sense_1 0 vp1_1 1" in text
    assert "setplot noise3" in text and "wrdata ring_noise_1.txt" in text
    assert "vsupply vdd 0 dc 1.8 ac 1" in text
    assert "vbias_vbn vbn 0 0.85000" in text and "vbias_vbp vbp 0 0.86000" in text
    assert "Xtailf1_0 t1_0 vbf vss vss" in text and "Xtailt1_0 t1_0 vbn vss vss" in text
    assert "vbias_vbf vbf 0 0.84000" in text


def test_pump_deck_has_both_states():
    print("checking the fine pump noise deck")
    text = noise_decks.pump_deck("* includes", 1.8, 2, 0.85)
    assert "xpump_on vdd 0 ncp_on pcp_on c0 c1 high low low high high low high out_on cp_fine" in text
    assert "xpump_idle vdd 0 ncp_idle pcp_idle c0 c1 low high low high high low high out_idle cp_fine" in text
    assert "vcode1 c1 0 1.8" in text and "vcode0 c0 0 0" in text


def test_spectrum_is_squared(tmp_path):
    print("reading a noise spectrum")
    frequency = np.logspace(3, 9, 13)
    lines = ["frequency onoise_spectrum inoise_spectrum"]
    lines += [f"{f:.6e} 2.0e-12 4.0e-12" for f in frequency]
    (tmp_path / "spectrum.txt").write_text("\n".join(lines) + "\n")
    read, psd = noise_decks.read_spectrum(tmp_path / "spectrum.txt")
    assert np.allclose(read, frequency)
    assert psd == pytest.approx(np.full(13, 4e-24))


def test_garbled_spectrum_fails(tmp_path):
    print("a garbled or missing spectrum must fail")
    (tmp_path / "short.txt").write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4 oops\n")
    with pytest.raises(spice.SpiceError):
        noise_decks.read_spectrum(tmp_path / "short.txt")
    with pytest.raises(spice.SpiceError):
        noise_decks.read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "flat.txt").write_text("frequency other\n" + "".join(f"{k} 1\n" for k in range(1, 20)))
    with pytest.raises(noise_decks.NoiseDeckError):
        noise_decks.read_spectrum(tmp_path / "flat.txt")
