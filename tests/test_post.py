"""Tests of benches/post.py on signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_real(path, time, vectors):
    rows = []
    for index in range(len(time)):
        row = []
        for vector in vectors:
            row += [f"{time[index]:.12e}", f"{vector[index]:.12e}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")


# function

def tones(tmp_path, gain_1m, gain_18m):
    time = np.arange(0, 8e-6, 1e-9)
    vin = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * np.sin(2 * np.pi * 18e6 * time)
    vout = (gain_1m * 0.1 * np.sin(2 * np.pi * 1e6 * time - 0.3)
            + gain_18m * 0.1 * np.sin(2 * np.pi * 18e6 * time + 1.0))
    write_real(tmp_path / "in.txt", time, [vin])
    write_real(tmp_path / "out.txt", time, [vout])
    return tmp_path / "in.txt", tmp_path / "out.txt"


def test_function_gain_and_attenuation(tmp_path):
    files = tones(tmp_path, 10 ** (-0.26 / 20), 10 ** (-36.0 / 20))
    gain, attenuation = post.function_figures(*files, 4)
    assert gain == pytest.approx(-0.26, abs=0.01)
    assert attenuation == pytest.approx(36.0, abs=0.1)


def test_function_keeps_tones_apart(tmp_path):
    # a halved passband and a doubled alias tone must each show in their own figure
    files = tones(tmp_path, 0.5, 2 * 10 ** (-36.0 / 20))
    gain, attenuation = post.function_figures(*files, 4)
    assert gain == pytest.approx(-6.02, abs=0.02)
    assert attenuation == pytest.approx(36.0 - 6.02, abs=0.1)


def test_function_missing_input_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        post.function_figures(tmp_path / "none.txt", tmp_path / "none.txt", 4)


# wake

def wake_record(tmp_path, tau, t_en, t_ready):
    time = np.arange(0, 6e-6, 2e-9)
    output = np.where(time > t_en, 0.2 * (1 - np.exp(-(time - t_en) / tau)), 0.0)
    enable = np.where(time > t_en, 1.8, 0.0)
    ready = np.where(time > t_ready, 1.8, 0.0)
    write_real(tmp_path / "wake.txt", time, [output, enable, ready])
    return tmp_path / "wake.txt"


def test_wake_settling_and_margin(tmp_path):
    path = wake_record(tmp_path, 0.2e-6, 0.5e-6, 2.15e-6)
    settle, ready, final = post.wake_figures(path, 0.02, 1e-6)
    assert settle == pytest.approx(0.2e-6 * math.log(50), rel=0.01)
    assert ready == pytest.approx(1.65e-6, abs=5e-9)
    assert final == pytest.approx(0.2, rel=1e-3)


def test_wake_ready_before_settling_is_negative_margin(tmp_path):
    path = wake_record(tmp_path, 0.5e-6, 0.5e-6, 1.5e-6)
    settle, ready, _ = post.wake_figures(path, 0.02, 1e-6)
    assert ready - settle < 0


def test_wake_never_settles_fails(tmp_path):
    path = wake_record(tmp_path, 5e-6, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        post.wake_figures(path, 0.02, 1e-6)


def test_wake_wrong_vector_count_fails(tmp_path):
    time = np.arange(0, 6e-6, 2e-9)
    write_real(tmp_path / "wake.txt", time, [time, time])
    with pytest.raises(MeasureError):
        post.wake_figures(tmp_path / "wake.txt", 0.02, 1e-6)


# gmdc

def test_gmdc_cubic_gives_known_hd3():
    # i = g (v - v^3 / (3 V^2)): HD3 of a sine of peak A is (a3 A^2 / 4) / (a1 + 3 a3 A^2 / 4)
    voltage = np.linspace(-0.3, 0.3, 301)
    g, a3_rel = 70e-6, -2.0
    current = g * (voltage + a3_rel * voltage ** 3)
    g0, fitted, hd3, g_wake = post.gmdc_figures(voltage, current)
    expected = 20 * math.log10(abs(a3_rel) * 0.15 ** 2 / 4 / (1 + 3 * a3_rel * 0.15 ** 2 / 4))
    assert g0 == pytest.approx(g, rel=0.01)
    assert fitted == pytest.approx(a3_rel, rel=0.01)
    assert hd3 == pytest.approx(expected, abs=0.1)
    assert g_wake == pytest.approx(1 + 3 * a3_rel * 0.04, rel=0.02)


def test_gmdc_picks_the_weaker_side():
    # the slope falls by 20% at -200 mV in one curve and at +200 mV in its mirror
    voltage = np.linspace(-0.3, 0.3, 301)
    for sign in (1, -1):
        current = 70e-6 * (voltage + sign * 0.5 * voltage ** 2)
        _, _, _, g_wake = post.gmdc_figures(voltage, current)
        assert g_wake == pytest.approx(1 - 0.2, rel=0.02)


def test_gmdc_inverted_current_fails():
    voltage = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(MeasureError):
        post.gmdc_figures(voltage, -70e-6 * voltage)


def test_gmdc_short_sweep_fails():
    voltage = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(MeasureError):
        post.gmdc_figures(voltage, 70e-6 * voltage)
