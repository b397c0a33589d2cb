"""Tests of the model bench's measurements (benches/model.py)."""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402


# transconductor

def test_fit_recovers_g_and_a3():
    voltage = np.linspace(-0.2, 0.2, 41)
    current = 40e-6 * (voltage - 0.3 * voltage ** 3) + 2e-6 * voltage ** 5
    gain, a3 = model.transconductor_fit(voltage, current)
    assert gain == pytest.approx(40e-6, rel=1e-6)
    assert a3 == pytest.approx(0.3, rel=1e-4)


def test_fit_keeps_the_sign_of_a3():
    voltage = np.linspace(-0.2, 0.2, 41)
    _, expanding = model.transconductor_fit(voltage, 40e-6 * (voltage + 0.3 * voltage ** 3))
    assert expanding == pytest.approx(-0.3, rel=1e-4)


def test_fit_needs_the_whole_range():
    voltage = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(MeasureError):
        model.transconductor_fit(voltage, 40e-6 * voltage)


def test_fit_refuses_an_inverted_transconductor():
    voltage = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasureError):
        model.transconductor_fit(voltage, -40e-6 * voltage)


def test_output_conductance_is_minus_the_slope():
    voltage = np.array([-5e-3, 0.0, 5e-3])
    assert model.output_conductance(voltage, -50e-9 * voltage) == pytest.approx(50e-9)
    with pytest.raises(MeasureError):
        model.output_conductance(voltage, 50e-9 * voltage)
    with pytest.raises(MeasureError):
        model.output_conductance(voltage[::-1], -50e-9 * voltage[::-1])


def test_excess_delay_of_a_first_order_lag():
    frequency, tau = 2e6, 0.4e-9
    lagging = 40e-6 / (1 + 2j * math.pi * frequency * tau)
    assert model.excess_delay(frequency, lagging) == pytest.approx(tau, rel=1e-9)
    assert model.excess_delay(frequency, 40e-6 + 0j) == 0.0
    with pytest.raises(MeasureError):
        model.excess_delay(frequency, lagging.conjugate())
    with pytest.raises(MeasureError):
        model.excess_delay(frequency, -lagging)


# node admittances

def test_admittances_from_the_two_runs():
    omega = 2 * math.pi * 2e6
    admittance = np.array([[1j * omega * 2.2e-12 + 42e-6, 42e-6],
                           [-42e-6, 1j * omega * 4.5e-12 + 5e-8]])
    impedance = np.linalg.inv(admittance)
    found = model.node_admittances(impedance[:, 0], impedance[:, 1])
    assert np.allclose(found, admittance, rtol=1e-9)
    assert found[0, 0].imag / omega == pytest.approx(2.2e-12)
    assert found[1, 1].imag / omega == pytest.approx(4.5e-12)
    # runs given the other way round put Y's capacitance on X
    swapped = model.node_admittances(impedance[:, 1], impedance[:, 0])
    assert swapped[0, 1].imag / omega == pytest.approx(4.5e-12)


def test_admittances_fail_on_a_singular_matrix():
    with pytest.raises(MeasureError):
        model.node_admittances(np.array([1.0, 2.0]), np.array([2.0, 4.0]))


# model output files

def write_tones(path, tones, cycles=4, points=100):
    lines = []
    for index, (frequency, ratio) in enumerate(tones):
        time = np.arange(cycles * points + 1) / (frequency * points)
        vin = 0.01 * np.sin(2 * math.pi * frequency * time)
        vout = ratio * 0.01 * np.sin(2 * math.pi * frequency * time - 0.7)
        lines += [f"{index} {frequency:.9e} {t:.9e} {a:.12e} {b:.12e}" for t, a, b in zip(time, vin, vout)]
    path.write_text("\n".join(lines) + "\n")


def test_tone_response_reads_each_tone(tmp_path):
    path = tmp_path / "ac.txt"
    write_tones(path, [(2e6, 0.5), (1e5, 1.0), (3e6, 0.25)])
    frequencies, ratios = model.tone_response(path, 4)
    assert list(frequencies) == [1e5, 2e6, 3e6]
    assert ratios == pytest.approx([1.0, 0.5, 0.25], rel=1e-3)


def test_tone_response_fails_on_a_repeated_frequency(tmp_path):
    path = tmp_path / "ac.txt"
    write_tones(path, [(2e6, 0.5), (2e6, 0.4)])
    with pytest.raises(MeasureError):
        model.tone_response(path, 4)


@pytest.mark.parametrize("text", ["", "0 1e6 0 0\n0 1e6 1e-9 0\n", "0 1e6 0 0 x\n0 1e6 1e-9 0 0\n",
                                  "0 1e6 0 0 nan\n0 1e6 1e-9 0 0\n"])
def test_tone_response_fails_on_a_garbled_file(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.tone_response(path, 4)


def test_tone_response_fails_on_a_missing_file(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        model.tone_response(tmp_path / "none.txt", 4)


def write_wake(path, t_enable=0.5e-6, t_release=1.0e-6, t_ready=1.9e-6, tau=0.1e-6, final=0.2,
               x_clamped=3e-3):
    time = np.arange(0, 6.5e-6, 5e-9)
    vout = np.where(time < t_release, 0.0, final * (1 - np.exp(-(time - t_release) / tau)))
    enable = (time >= t_enable).astype(int)
    ready = (time >= t_ready).astype(int)
    clamp = (time < t_release).astype(int)
    x = np.where(time < t_release, x_clamped, final)
    rows = zip(time, vout, enable, ready, clamp, clamp, x)
    path.write_text("".join(f"{t:.9e} {v:.12e} {e} {r} {c} {f} {xx:.12e}\n"
                            for t, v, e, r, c, f, xx in rows))


def test_wake_settling_ready_and_clamped_x(tmp_path):
    path = tmp_path / "wake.txt"
    write_wake(path)
    settle, margin, x_clamped = model.wake_from_model(path)
    expected = 1.0e-6 + 0.1e-6 * math.log(50) - 0.5e-6
    assert settle == pytest.approx(expected, abs=10e-9)
    assert margin == pytest.approx(1.9e-6 - 0.5e-6 - expected, abs=10e-9)
    assert x_clamped == pytest.approx(3e-3)


def test_wake_margin_goes_negative_when_ready_comes_first(tmp_path):
    path = tmp_path / "wake.txt"
    write_wake(path, t_ready=1.2e-6)
    _, margin, _ = model.wake_from_model(path)
    assert margin < -0.1e-6


def test_wake_fails_when_the_clamp_never_opens(tmp_path):
    path = tmp_path / "wake.txt"
    write_wake(path, t_release=7e-6)
    with pytest.raises(MeasureError):
        model.wake_from_model(path)


def test_wake_fails_on_a_short_row(tmp_path):
    path = tmp_path / "wake.txt"
    write_wake(path)
    path.write_text(path.read_text() + "1e-5 0.2 1 1 0\n")
    with pytest.raises(MeasureError):
        model.wake_from_model(path)


# the command, with a stand-in ngspice and the model in Icarus

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import fake_model_ngspice as fake  # noqa: E402
from command_line import command_bench, run_script  # noqa: E402

MODEL = Path(model.__file__)


def run_model(tmp_path, with_ngspice=True, **environment):
    header = ".temp 27\n.param vdd=1.8\n.param vccd=1.8\n"
    tools, signoff = command_bench(tmp_path, CASES / "fake_model_ngspice.py", header, with_ngspice)
    variables = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_TEMP="27",
                     SIGNOFF_VDD="1.8", **signoff)
    variables.update(environment)
    return run_script(MODEL, cwd=MODEL.parents[1], env=variables, timeout=300)


def test_model_matches_the_filter_that_its_blocks_describe(tmp_path):
    result, figures = run_model(tmp_path)
    assert result.returncode == 0, result.stderr
    for code in model.CODES:
        assert figures[f"g_code{code}"] == [pytest.approx(fake.G[code], rel=1e-4)]
        assert figures[f"cx_code{code}"] == [pytest.approx(fake.CX, rel=1e-3)]
        assert figures[f"cy_code{code}"] == [pytest.approx(fake.CY, rel=1e-3)]
        assert figures[f"tau_code{code}"] == [pytest.approx(fake.TAU, rel=1e-3)]
        assert figures[f"gclamp_x_code{code}"] == [pytest.approx(fake.GCLAMP, rel=1e-3)]
        assert figures[f"t_bias_code{code}"] == [pytest.approx(fake.T_BIAS[True], rel=0.02)]
        assert figures[f"t_bias_slow_code{code}"] == [pytest.approx(fake.T_BIAS[False], rel=0.02)]
        assert figures[f"g_start_code{code}"] == [pytest.approx(fake.START * fake.G[code], rel=1e-4)]
        assert figures[f"t_loop_code{code}"] == [pytest.approx(fake.T_LOOP, rel=0.01)]
        assert abs(figures[f"f3db_err_code{code}_pct"][0]) < 0.1
    assert len(figures["f3db_err_pct"]) == len(model.CODES)
    assert max(figures["f3db_err_pct"]) < 0.1


def test_a_faster_filter_reads_as_an_error_of_a_tenth(tmp_path):
    # transistors 10% faster than their blocks: the model's cutoff is 10% low
    result, figures = run_model(tmp_path, FAKE_MODEL_SCALE="1.1")
    assert result.returncode == 0, result.stderr
    for code in model.CODES:
        assert figures[f"f3db_err_code{code}_pct"][0] == pytest.approx(-100 / 11, abs=0.3)
        assert figures[f"model_f3db_code{code}_mhz"][0] < figures[f"f3db_code{code}_mhz"][0]
    assert min(figures["f3db_err_pct"]) == pytest.approx(100 / 11, abs=0.3)


def test_the_command_fails_without_ngspice(tmp_path):
    result, figures = run_model(tmp_path, with_ngspice=False, PATH=str(tmp_path / "bin"))
    assert result.returncode != 0
    assert "f3db_err_pct" not in figures
