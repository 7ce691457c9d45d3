# Model parameters and model runs with known answers

import numpy as np
import pytest

from athlix import MeasureError, model
from athlix.density import charge_balanced
from athlix.modulator import PERIOD, window_start
from athlix.sndr import sndr

# Typical block figures, as the block runs give them at tt
TYPICAL = {"GM1": 1.357e-6, "K2": 0.0, "K3": 0.0, "OFFSET": 0.0, "C1": 12.7e-12,
           "GOUT1": 1.37e-9, "ID1": 1.2e-6, "GM2": 10.0e-6, "C2": 10.3e-12, "GOUT2": 26.0e-9,
           "ID2": 1.5e-6, "CMP_OFFSET": 0.0, "NOISE_DENSITY": 0.0, "FLICKER_CORNER": 0.0}


def test_noise_fit_known_answer():
    print("fit of 1 uV/sqrt(Hz) with a 3 kHz corner")
    frequency = np.logspace(1, 5, 41)
    density = 1e-6 * np.sqrt(1 + 3e3 / frequency)
    white, corner = model.fit_noise(frequency, density)
    assert white == pytest.approx(1e-6, rel=1e-3)
    assert corner == pytest.approx(3e3, rel=1e-3)
    white, corner = model.fit_noise(frequency, 2 * density)
    assert white == pytest.approx(2e-6, rel=1e-3)


def test_integrated_noise_known_answer():
    print("white noise alone over 10 Hz to 4 kHz")
    assert model.integrated_noise(1e-6, 0.0) == pytest.approx(1e-6 * np.sqrt(3990), rel=1e-9)
    with_flicker = model.integrated_noise(1e-6, 1e3)
    assert with_flicker ** 2 == pytest.approx(1e-12 * (3990 + 1e3 * np.log(400)), rel=1e-9)


def test_noise_fit_rejects_bad_input():
    with pytest.raises(MeasureError):
        model.fit_noise([10, 100], [1e-6, 1e-6])
    with pytest.raises(MeasureError):
        model.fit_noise(np.logspace(1, 5, 9), [1e-6] * 8 + [np.nan])


def test_window_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model.read_window(tmp_path / "missing.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 1 0.1 0.2\n2.0 x 0.1 0.2\n# end 3.0 0.1 0.2\n")
    with pytest.raises(MeasureError):
        model.read_window(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1.0 1 0.1 0.2\n2.0 0 0.1 0.2\n")
    with pytest.raises(MeasureError):
        model.read_window(short, 2)


@pytest.mark.parametrize("vin", [-0.3, 0.35])
def test_model_density_follows_the_input(tmp_path, vin):
    print(f"model at {vin} V DC over 512 cycles")
    window = model.simulate(tmp_path, "dc", TYPICAL, window_start(), 512, dc=vin)
    density = charge_balanced(window["bits"], window["v1"][0], window["v1"][-1],
                              TYPICAL["C1"], TYPICAL["ID1"], PERIOD)
    ideal = TYPICAL["GM1"] * vin / TYPICAL["ID1"]
    assert density == pytest.approx(ideal, abs=0.002)


def test_model_offset_moves_the_density(tmp_path):
    print("model with a 20 mV input offset at 0 V")
    shifted = dict(TYPICAL, OFFSET=0.02)
    window = model.simulate(tmp_path, "offset", shifted, window_start(), 512)
    density = charge_balanced(window["bits"], window["v1"][0], window["v1"][-1],
                              TYPICAL["C1"], TYPICAL["ID1"], PERIOD)
    assert density == pytest.approx(TYPICAL["GM1"] * 0.02 / TYPICAL["ID1"], abs=0.002)


@pytest.mark.parametrize("corner", [0.0, 2e3])
def test_model_noise_has_its_density(tmp_path, corner):
    print(f"model noise of 3 uV/sqrt(Hz), flicker corner {corner:g} Hz, 16384 cycles")
    cycles = 16384
    tone_bin = 17
    noisy = dict(TYPICAL, NOISE_DENSITY=3e-6, FLICKER_CORNER=corner)
    window = model.simulate(tmp_path, "noise", noisy, window_start() + 256 * PERIOD, cycles,
                            amplitude=0.2, frequency=tone_bin / (cycles * PERIOD))
    result = sndr(2 * window["bits"] - 1, 1 / PERIOD, 4e3, tone_bin)

    # Expected: the noise over the bins that the measurement counts, the tone's lobe left out
    resolution = 1 / (cycles * PERIOD)
    bins = np.array([k for k in range(5, 65) if abs(k - tone_bin) > 4])
    power = np.sum(9e-12 * (1 + corner / (bins * resolution))) * resolution
    signal = (0.2 * TYPICAL["GM1"] / TYPICAL["ID1"]) ** 2 / 2
    noise = power * (TYPICAL["GM1"] / TYPICAL["ID1"]) ** 2
    assert result.sndr_db == pytest.approx(10 * np.log10(signal / noise), abs=1.0)
