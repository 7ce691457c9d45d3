# Post-script tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from athlix.waveform import write_wrdata

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
PERIOD = 976.5625e-9
T_EN = 1e-6


def post(name, folder, *arguments, cwd=None):
    """Run a post script or module with SIGNOFF_DIR set, and return its exit status and figures."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(SCRIPTS)
    environment["OPENBLAS_NUM_THREADS"] = "1"
    environment["OMP_NUM_THREADS"] = "1"
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable]
    command += ["-m", name] if name.startswith("athlix.") else [str(SCRIPTS / name)]
    done = subprocess.run(command + [str(argument) for argument in arguments], cwd=cwd,
                          env=environment, capture_output=True, text=True, timeout=60)
    print(f"{name}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    figures = {}
    for line in done.stdout.splitlines():
        key, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line}"
        figures[key] = float(value)
    if done.returncode != 0:
        assert figures == {}, "a failed run printed figures"
        assert done.stderr.strip(), "a failed run gave no message"
    return done.returncode, figures, done.stderr


def write_tone(path, hd3=0.01, periods=3):
    t = np.linspace(0, periods * 1e-3, periods * 2000 + 1)
    phase = 2 * np.pi * 1e3 * t
    current = 2e-6 * (np.sin(phase) + hd3 * np.sin(3 * phase))
    write_wrdata(path, {"time": t, "i_diff": current})


# CMFB loops

def write_loop(path, poles, gain):
    freq = np.logspace(0, 9, 901)
    value = gain * np.ones_like(freq, dtype=complex)
    for pole in poles:
        value /= 1 + 1j * freq / pole
    write_wrdata(path, {"frequency": freq, "re(v(lg))": value.real, "im(v(lg))": value.imag})


def test_cmfb_figures(tmp_path):
    write_loop(tmp_path / "cmfb1_loop.dat", [100.0], 1000.0)
    write_loop(tmp_path / "cmfb2_loop.dat", [1e3, 1e6], np.sqrt(2 * (1 + 1e6)))
    status, figures, _ = post("post_cmfb.py", tmp_path)
    assert status == 0
    assert figures["pm1_deg"] == pytest.approx(90.0, abs=1.0)
    assert figures["ugf1_hz"] == pytest.approx(1e5, rel=0.01)
    assert figures["dc1_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["pm2_deg"] == pytest.approx(45.0, abs=1.0)
    assert figures["ugf2_hz"] == pytest.approx(1e6, rel=0.01)


def test_cmfb_bad_input_fails(tmp_path):
    write_loop(tmp_path / "cmfb1_loop.dat", [100.0], 1000.0)
    status, _, message = post("post_cmfb.py", tmp_path)
    assert status != 0 and "cmfb2_loop.dat: no such file" in message

    write_loop(tmp_path / "cmfb2_loop.dat", [100.0], -1000.0)
    status, _, message = post("post_cmfb.py", tmp_path)
    assert status != 0 and "positive feedback" in message

    (tmp_path / "cmfb2_loop.dat").write_text("frequency re\n1 1000\n10 990\n")
    status, _, message = post("post_cmfb.py", tmp_path)
    assert status != 0 and "2 columns" in message


# Wake-up bench

def write_wakeup(folder, name, tau, t_en=T_EN):
    t = np.linspace(0, t_en + 20 * PERIOD, 4001)
    elapsed = np.maximum(t - t_en, 0)
    write_wrdata(folder / f"{name}.dat", {
        "time": t,
        "v(vbn)": 0.9 - 0.5 * np.exp(-elapsed / tau),
        "cm1": 1.65 + 0.3 * np.exp(-elapsed / 0.3e-6),
    })
    (folder / f"{name}.env").write_text(f"t_en = {t_en:.6e}\nperiod = {PERIOD:.10e}\n")


def test_wakeup_figure(tmp_path):
    # 0.5 V exp(-t/0.8 us) is 10 mV off at 0.8 us ln(50)
    write_wakeup(tmp_path, "wakeup", 0.8e-6)
    status, figures, message = post("post_wakeup.py", tmp_path)
    assert status == 0
    assert list(figures) == ["wakeup_us"]
    assert figures["wakeup_us"] == pytest.approx(0.8 * np.log(50), abs=0.02)
    assert "last node to settle: v(vbn)" in message


@pytest.mark.parametrize("slow_run", ["wakeup", "wakeup2"])
def test_wakeup_worst_of_two(tmp_path, slow_run):
    # 1.3 us settles at 5.09 us, 0.8 us at 3.13 us
    for name in ("wakeup", "wakeup2"):
        write_wakeup(tmp_path, name, 1.3e-6 if name == slow_run else 0.8e-6)
    status, figures, _ = post("post_wakeup.py", tmp_path)
    assert status == 0
    assert figures["wakeup_us"] == pytest.approx(1.3 * np.log(50), abs=0.02)


def test_wakeup_unsettled_prints_failing_figure(tmp_path):
    write_wakeup(tmp_path, "wakeup", 20e-6)
    status, figures, message = post("post_wakeup.py", tmp_path)
    assert status == 0
    assert "NOT settled" in message
    assert figures["wakeup_us"] == pytest.approx(20 * PERIOD * 1e6, rel=1e-6)


def test_wakeup_bad_input_fails(tmp_path):
    status, _, message = post("post_wakeup.py", tmp_path)
    assert status != 0 and "no such file" in message

    write_wakeup(tmp_path, "wakeup", 0.8e-6)
    (tmp_path / "wakeup.env").write_text("t_en = 1e-6\nperiod 9.765625e-07\n")
    status, _, message = post("post_wakeup.py", tmp_path)
    assert status != 0 and "cannot parse" in message

    (tmp_path / "wakeup.env").write_text("t_en = 1e-6\n")
    status, _, message = post("post_wakeup.py", tmp_path)
    assert status != 0 and "no period" in message

    write_wakeup(tmp_path, "wakeup", 0.8e-6)
    write_wakeup(tmp_path, "wakeup2", 0.8e-6)
    (tmp_path / "wakeup2.env").unlink()
    status, _, message = post("post_wakeup.py", tmp_path)
    assert status != 0 and "must come together" in message

    write_wakeup(tmp_path, "wakeup2", 0.8e-6)
    lines = (tmp_path / "wakeup2.dat").read_text().splitlines()
    (tmp_path / "wakeup2.dat").write_text("\n".join(lines[:1000]) + "\n")
    status, _, message = post("post_wakeup.py", tmp_path)
    assert status != 0 and "periods after the enable" in message


# Module command lines

def test_module_commands(tmp_path):
    write_tone(tmp_path / "tone.dat")
    status, figures, _ = post("athlix.spectrum", None, tmp_path / "tone.dat")
    assert status == 0 and figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)

    write_loop(tmp_path / "loop.dat", [100.0], 1000.0)
    status, figures, _ = post("athlix.loopgain", None, tmp_path / "loop.dat")
    assert status == 0 and figures["pm_deg"] == pytest.approx(90.0, abs=1.0)

    t = np.linspace(0, 1e-3, 101)
    write_wrdata(tmp_path / "supply.dat", {"time": t, "i(vdd)": 100e-6 + 20e-6 * t / 1e-3})
    status, figures, _ = post("athlix.supply", None, tmp_path / "supply.dat", 0.5e-3, 1e-3)
    assert status == 0 and figures["current_ua"] == pytest.approx(115.0, rel=1e-6)

    write_wakeup(tmp_path, "wakeup", 0.8e-6)
    status, figures, _ = post("athlix.wakeup", None, tmp_path / "wakeup.dat", tmp_path / "wakeup.env")
    assert status == 0 and figures["wakeup_us"] == pytest.approx(0.8 * np.log(50), abs=0.02)

    status, _, message = post("athlix.spectrum", None, tmp_path / "absent.dat")
    assert status != 0 and "no such file" in message


def test_density_command(tmp_path):
    # Clock falls mid-period, output moves 100 ns after each rising edge
    levels = np.array([1, 0, 1, 1, 0, 1, 0, 1])
    t = np.linspace(0, 9 * PERIOD, 9 * 200 + 1)
    clock = np.where((t / PERIOD) % 1 < 0.5, 3.3, 0.0)
    index = np.clip(np.floor((t - 100e-9) / PERIOD).astype(int), 0, len(levels) - 1)
    dout = 3.3 * levels[index]
    v1 = 0.02 * t / (9 * PERIOD)
    write_wrdata(tmp_path / "density.dat", {"time": t, "v(clk)": clock, "v(dout)": dout, "v1": v1})
    status, figures, _ = post("athlix.density", None, tmp_path / "density.dat", "--start", 100e-9,
                              "--cycles", 8, "--c1", 12e-12, "--id1", 1.2e-6)
    expected = 0.25 + 0.02 * 8 / 9 * 12e-12 / (8 * 1.2e-6 * PERIOD)
    assert status == 0 and figures["density"] == pytest.approx(expected, rel=1e-4)
