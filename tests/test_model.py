# Model parameters and model runs with known answers

import numpy as np
import pytest

from athlix import MeasureError, model
from athlix.density import charge_balanced
from athlix.modulator import PERIOD, window_start
from athlix.sndr import sndr

# Typical block figures, as the block runs give them at tt (the limits from the schematic)
TYPICAL = {"GM1": 1.357e-6, "K2": 0.0, "K3": 0.0, "OFFSET": 0.0, "C1": 12.7e-12,
           "GOUT1": 1.37e-9, "ID1": 1.2e-6, "GM2": 10.0e-6, "C2": 10.3e-12, "GOUT2": 26.0e-9,
           "ID2": 1.5e-6, "CMP_OFFSET": 0.0, "NOISE_DENSITY": 0.0, "FLICKER_CORNER": 0.0,
           "ICLIP1": 1.7e-6, "V1_LIMIT": 1.2, "V2_LIMIT": 2.7}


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


# Over-range: the input at 2.0 V for 24 cycles, then 0.2 V, stepped at falling clock edges
def over_range_schedule(start):
    change = start + 23.5 * PERIOD
    return [(0.0, 2.0), (change, 2.0), (change + 50e-9, 0.2)]


def test_model_recovers_from_over_range_within_its_limits(tmp_path):
    print("model at 2.0 V for 24 cycles, then 0.2 V, with and without its limits")
    start = window_start()
    unlimited = dict(TYPICAL, ICLIP1=1.0, V1_LIMIT=1e6, V2_LIMIT=1e6)
    results = {}
    for name, parameters in (("limited", TYPICAL), ("unlimited", unlimited)):
        window = model.simulate(tmp_path, name, parameters, start, 80,
                                schedule=over_range_schedule(start))
        results[name] = window
        ones = float(np.mean(window["bits"][24:48]))
        print(f"{name}: ones over cycles 0 to 24 after the return {ones:.3f},"
              f" peak V1 {np.max(np.abs(window['v1'])):.2f} V")
    limited, unlimited = results["limited"], results["unlimited"]
    assert np.max(np.abs(limited["v1"])) <= TYPICAL["V1_LIMIT"] + 1e-9
    assert np.max(np.abs(limited["v2"])) <= TYPICAL["V2_LIMIT"] + 1e-9
    assert np.max(np.abs(unlimited["v1"])) > 2 * TYPICAL["V1_LIMIT"]

    # After the return the limited model reads 0.2 V again; the unlimited one is still stuck
    ideal = (1 + TYPICAL["GM1"] * 0.2 / TYPICAL["ID1"]) / 2
    assert np.mean(limited["bits"][48:80]) == pytest.approx(ideal, abs=0.1)
    assert np.mean(unlimited["bits"][24:48]) > 0.95


def test_model_transfer_clips_at_its_current(tmp_path):
    print("model at 2.0 V DC with the clip current below and above Id1")
    start = window_start()
    low = model.simulate(tmp_path, "low", dict(TYPICAL, ICLIP1=0.6e-6), start, 256, dc=2.0)
    high = model.simulate(tmp_path, "high", dict(TYPICAL, ICLIP1=1.7e-6), start, 256, dc=2.0)
    low_density = charge_balanced(low["bits"], low["v1"][0], low["v1"][-1], TYPICAL["C1"],
                                  TYPICAL["ID1"], PERIOD)
    print(f"clip at 0.6 uA: density {low_density:.3f}; clip at 1.7 uA: ones {np.mean(high['bits']):.3f}")
    assert low_density == pytest.approx(0.5, abs=0.01)
    assert np.mean(high["bits"]) == 1.0


def test_model_schedule_missing_or_garbled_fails(tmp_path):
    start = window_start()
    with pytest.raises(MeasureError):
        model.simulate(tmp_path, "backwards", TYPICAL, start, 4,
                       schedule=[(0.0, 0.1), (0.0, 0.2)])
    with pytest.raises(MeasureError):
        model.simulate(tmp_path, "empty", TYPICAL, start, 4, schedule=[])
