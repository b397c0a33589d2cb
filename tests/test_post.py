"""Tests of benches/post.py on signals with known answers, and of its command line."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post.py"
GARBLED = ROOT / "tests" / "cases" / "bad_comma.txt"
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from command_line import run_script  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_real(path, time, vectors):
    rows = []
    for index in range(len(time)):
        row = []
        for vector in vectors:
            row += [f"{time[index]:.12e}", f"{vector[index]:.12e}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(*arguments):
    return run_script(SCRIPT, *arguments)


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# function

def tones(folder, name, gain_1m, gain_18m):
    time = np.arange(0, 8e-6, 1e-9)
    vin = 0.1 * np.sin(2 * np.pi * 1e6 * time) + 0.1 * np.sin(2 * np.pi * 18e6 * time)
    vout = (gain_1m * 0.1 * np.sin(2 * np.pi * 1e6 * time - 0.3)
            + gain_18m * 0.1 * np.sin(2 * np.pi * 18e6 * time + 1.0))
    return (write_real(folder / f"{name}_in.txt", time, [vin]),
            write_real(folder / f"{name}_out.txt", time, [vout]))


def ratio(decibels):
    return 10 ** (decibels / 20)


def test_function_gain_and_attenuation(tmp_path):
    files = tones(tmp_path, "run", ratio(-0.26), ratio(-36.0))
    gain, attenuation = post.function_figures(*files, 4)
    assert gain == pytest.approx(-0.26, abs=0.01)
    assert attenuation == pytest.approx(36.0, abs=0.1)


def test_function_keeps_tones_apart(tmp_path):
    # a halved passband and a doubled alias tone must each show in their own figure
    files = tones(tmp_path, "run", 0.5, 2 * ratio(-36.0))
    gain, attenuation = post.function_figures(*files, 4)
    assert gain == pytest.approx(-6.02, abs=0.02)
    assert attenuation == pytest.approx(36.0 - 6.02, abs=0.1)


def test_function_missing_input_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        post.function_figures(tmp_path / "none.txt", tmp_path / "none.txt", 4)


# pass gain and alias attenuation at codes 4, 0 and 7
FUNCTION_CASES = {4: (-0.26, 36.0), 0: (-0.85, 42.0), 7: (-0.35, 33.0)}


@pytest.fixture(scope="module")
def function_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("function")
    return {code: tones(folder, f"code{code}", ratio(gain), ratio(-attenuation))
            for code, (gain, attenuation) in FUNCTION_CASES.items()}


@pytest.mark.parametrize("codes", [[4, 0, 7], [7, 4, 0]])
def test_function_command(function_files, codes):
    files = [path for code in codes for path in function_files[code]]
    result, figures = run("function", *files, "--codes", *codes, "--nominal", 4)
    assert result.returncode == 0, result.stderr
    assert figures["pass_gain_db"] == [pytest.approx(-0.26, abs=0.01)]
    assert figures["alias_atten_db"] == [pytest.approx(FUNCTION_CASES[code][1], abs=0.1)
                                         for code in codes]
    for code in codes:
        gain, attenuation = FUNCTION_CASES[code]
        assert figures[f"pass_gain_code{code}_db"] == [pytest.approx(gain, abs=0.01)]
        assert figures[f"alias_atten_code{code}_db"] == [pytest.approx(attenuation, abs=0.1)]
    assert len(figures) == 2 + 2 * len(codes)


@pytest.mark.parametrize("case", ["missing", "garbled", "odd", "nominal", "twice"])
def test_function_command_fails(function_files, tmp_path, case):
    files = [path for code in (4, 0, 7) for path in function_files[code]]
    codes, nominal = [4, 0, 7], 4
    if case == "missing":
        files[3] = tmp_path / "none.txt"
    elif case == "garbled":
        files[5] = GARBLED
    elif case == "odd":
        files = files[:-1]
    elif case == "nominal":
        nominal = 5
    else:
        codes = [4, 0, 0]
    result, _ = run("function", *files, "--codes", *codes, "--nominal", nominal)
    assert_fails(result)


# wake

def wake_record(path, tau, t_en, t_ready, x_held, t_clamp=1.1e-6):
    """EN, READY and a first-order output, with CLAMP falling over 10 ns from t_clamp.

    X reaches x_held where CLAMP has fallen by 10% (1 ns after t_clamp) and leaves fast after.
    """
    time = np.arange(0, 6e-6 + 0.5e-9, 1e-9)
    output = np.where(time > t_en, 0.2 * (1 - np.exp(-(time - t_en) / tau)), 0.0)
    enable = np.where(time > t_en, 1.8, 0.0)
    ready = np.where(time > t_ready, 1.8, 0.0)
    t_held = t_clamp + 1e-9
    x = np.interp(time, [0, t_en, t_held, t_held + 10e-9, time[-1]],
                  [0, 0, x_held, x_held + 0.15, x_held + 0.15])
    clamp = np.interp(time, [0, t_clamp, t_clamp + 10e-9, time[-1]], [1.8, 1.8, 0, 0])
    return write_real(path, time, [output, enable, ready, x, clamp])


def test_wake_settling_and_margin(tmp_path):
    path = wake_record(tmp_path / "wake.txt", 0.2e-6, 0.5e-6, 2.15e-6, 0.012)
    settle, ready, final, x_clamped = post.wake_figures(path, 0.02, 1e-6)
    assert settle == pytest.approx(0.2e-6 * math.log(50), rel=0.01)
    assert ready == pytest.approx(1.65e-6, abs=5e-9)
    assert final == pytest.approx(0.2, rel=1e-3)
    assert x_clamped == pytest.approx(0.012, abs=1e-5)


def test_wake_ready_before_settling_is_negative_margin(tmp_path):
    path = wake_record(tmp_path / "wake.txt", 0.5e-6, 0.5e-6, 1.5e-6, 0.012)
    settle, ready, _, _ = post.wake_figures(path, 0.02, 1e-6)
    assert ready - settle < 0


def test_wake_never_settles_fails(tmp_path):
    path = wake_record(tmp_path / "wake.txt", 5e-6, 0.5e-6, 1.5e-6, 0.012)
    with pytest.raises(MeasureError):
        post.wake_figures(path, 0.02, 1e-6)


def test_wake_wrong_vector_count_fails(tmp_path):
    time = np.arange(0, 6e-6, 2e-9)
    write_real(tmp_path / "wake.txt", time, [time, time, time])
    with pytest.raises(MeasureError):
        post.wake_figures(tmp_path / "wake.txt", 0.02, 1e-6)


def test_wake_clamp_must_fall_after_en(tmp_path):
    path = wake_record(tmp_path / "wake.txt", 0.2e-6, 0.5e-6, 2.15e-6, 0.012)
    record = post.measure.read_wrdata(path, count=5)
    output, enable, ready, x, clamp = record.vectors
    rising = 1.8 - clamp
    write_real(tmp_path / "rising.txt", record.scale, [output, enable, ready, x, rising])
    with pytest.raises(MeasureError, match="not high"):
        post.wake_figures(tmp_path / "rising.txt", 0.02, 1e-6)
    held = np.full_like(clamp, 1.8)
    write_real(tmp_path / "held.txt", record.scale, [output, enable, ready, x, held])
    with pytest.raises(MeasureError, match="falling"):
        post.wake_figures(tmp_path / "held.txt", 0.02, 1e-6)


# code 0 settles with margin before READY; code 7 settles after READY, with X held negative
WAKE_CASES = {0: dict(tau=0.2e-6, t_ready=2.15e-6, x_held=0.012),
              7: dict(tau=0.5e-6, t_ready=1.5e-6, x_held=-0.025)}
WAKE_EN = 0.5e-6


@pytest.fixture(scope="module")
def wake_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    return {code: wake_record(folder / f"wake_code{code}.txt", case["tau"], WAKE_EN,
                              case["t_ready"], case["x_held"])
            for code, case in WAKE_CASES.items()}


def wake_expected(code):
    case = WAKE_CASES[code]
    settle = case["tau"] * math.log(50) * 1e6
    ready = (case["t_ready"] - WAKE_EN) * 1e6
    return settle, ready, abs(case["x_held"]) * 1e3


@pytest.mark.parametrize("codes", [[0, 7], [7, 0]])
def test_wake_command(wake_files, codes):
    # the band is left at its default, 2%
    result, figures = run("wake", *[wake_files[code] for code in codes], "--codes", *codes)
    assert result.returncode == 0, result.stderr
    expected = [wake_expected(code) for code in codes]
    assert figures["settle_us"] == [pytest.approx(settle, rel=0.01) for settle, _, _ in expected]
    assert figures["ready_margin_us"] == [pytest.approx(ready - settle, abs=0.01)
                                          for settle, ready, _ in expected]
    assert figures["x_clamped_mv"] == [pytest.approx(x, abs=0.01) for _, _, x in expected]
    for code, (settle, ready, x) in zip(codes, expected):
        assert figures[f"settle_code{code}_us"] == [pytest.approx(settle, rel=0.01)]
        assert figures[f"ready_code{code}_us"] == [pytest.approx(ready, abs=0.005)]
        assert figures[f"ready_margin_code{code}_us"] == [pytest.approx(ready - settle, abs=0.01)]
        assert figures[f"settled_code{code}_mv"] == [pytest.approx(200, rel=1e-3)]
        assert figures[f"x_clamped_code{code}_mv"] == [pytest.approx(x, abs=0.01)]
    assert figures["ready_margin_code0_us"][0] > 0 > figures["ready_margin_code7_us"][0]


def test_wake_command_band(wake_files):
    result, figures = run("wake", wake_files[0], "--codes", 0, "--band", 0.01)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == [pytest.approx(0.2 * math.log(100), rel=0.01)]


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "count", "twice"])
def test_wake_command_fails(wake_files, tmp_path, case):
    files, codes = [wake_files[0], wake_files[7]], [0, 7]
    if case == "missing":
        files[1] = tmp_path / "none.txt"
    elif case == "garbled":
        files[1] = GARBLED
    elif case == "short":
        time = np.arange(0, 6e-6, 2e-9)
        files[1] = write_real(tmp_path / "three.txt", time, [time, time, time])
    elif case == "count":
        codes = [0]
    else:
        codes = [7, 7]
    result, _ = run("wake", *files, "--codes", *codes)
    assert_fails(result)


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


def test_gmdc_command(tmp_path):
    voltage = np.linspace(-0.3, 0.3, 301)
    cases = {"": (80e-6, 0.005), "_code7": (88e-6, 0.32)}
    files = [write_real(tmp_path / f"gmdc{suffix}.txt", voltage, [g * (voltage + a3 * voltage ** 3)])
             for suffix, (g, a3) in cases.items()]
    result, figures = run("gmdc", *files)
    assert result.returncode == 0, result.stderr
    for suffix, (g, a3) in cases.items():
        assert figures[f"g{suffix}_us"] == [pytest.approx(g * 1e6, rel=0.01)]
        assert figures[f"a3_rel{suffix}"] == [pytest.approx(a3, rel=0.01)]
        assert figures[f"g200_rel{suffix}"] == [pytest.approx(1 + 3 * a3 * 0.04, rel=0.02)]
        hd3 = 20 * math.log10(a3 * 0.15 ** 2 / 4 / (1 + 3 * a3 * 0.15 ** 2 / 4))
        assert figures[f"hd3{suffix}_dbc"] == [pytest.approx(hd3, abs=0.1)]
    assert len(figures) == 8


@pytest.mark.parametrize("case", ["missing", "garbled", "inverted", "three"])
def test_gmdc_command_fails(tmp_path, case):
    voltage = np.linspace(-0.3, 0.3, 301)
    good = write_real(tmp_path / "good.txt", voltage, [80e-6 * voltage])
    files = {"missing": [tmp_path / "none.txt"], "garbled": [GARBLED], "three": [good, good],
             "inverted": [write_real(tmp_path / "inverted.txt", voltage, [-80e-6 * voltage])]}
    result, _ = run("gmdc", good, *files[case])
    assert_fails(result)


# tuning loop at READY

def loop_file(path, start, final, tau, t_ready, stop=6.5e-6):
    time = np.linspace(0, stop, 6501)
    scale = final + (start - final) * np.exp(-time / tau)
    ready = np.where(time >= t_ready, 1.8, 0.0)
    return write_real(path, time, [scale, ready])


def test_tail_at_ready_of_a_known_exponential(tmp_path):
    path = loop_file(tmp_path / "loop.txt", 1.2, 0.9, 0.5e-6, 1.6e-6)
    error, at_ready, final = post.tail_at_ready(path, 400e-9, 1e-6)
    time = np.linspace(1.2e-6, 1.6e-6, 401)
    expected = np.mean(0.9 + 0.3 * np.exp(-time / 0.5e-6))
    assert final == pytest.approx(0.9, abs=1e-5)
    assert at_ready == pytest.approx(expected, abs=1e-4)
    assert error == pytest.approx(100 * (expected - 0.9) / 0.9, rel=5e-3)


def test_tail_at_ready_sees_a_later_ready_and_either_sign(tmp_path):
    early = post.tail_at_ready(loop_file(tmp_path / "a.txt", 1.2, 0.9, 0.5e-6, 1.6e-6), 400e-9, 1e-6)[0]
    late = post.tail_at_ready(loop_file(tmp_path / "b.txt", 1.2, 0.9, 0.5e-6, 3.2e-6), 400e-9, 1e-6)[0]
    below = post.tail_at_ready(loop_file(tmp_path / "c.txt", 0.6, 0.9, 0.5e-6, 1.6e-6), 400e-9, 1e-6)[0]
    assert late < early / 10
    assert below == pytest.approx(early, rel=1e-4)


def test_tail_at_ready_without_ready_fails(tmp_path):
    time = np.linspace(0, 6.5e-6, 651)
    path = write_real(tmp_path / "loop.txt", time, [np.ones_like(time), np.zeros_like(time)])
    with pytest.raises(MeasureError):
        post.tail_at_ready(path, 400e-9, 1e-6)


def test_tail_at_ready_too_late_for_the_final_span_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.tail_at_ready(loop_file(tmp_path / "loop.txt", 1.2, 0.9, 0.5e-6, 6.0e-6), 400e-9, 1e-6)


def test_tail_at_ready_garbled_file_fails():
    with pytest.raises(MeasureError):
        post.tail_at_ready(GARBLED, 400e-9, 1e-6)


def test_wake_command_with_tail_currents(wake_files, tmp_path):
    # code 0 still 10% high at READY, code 7 settled; the row takes both
    slow = loop_file(tmp_path / "tail0.txt", 60e-6, 40e-6, 1.0e-6, 1.6e-6)
    settled = loop_file(tmp_path / "tail7.txt", 50e-6, 50e-6, 0.5e-6, 1.6e-6)
    result, figures = run("wake", wake_files[0], wake_files[7], "--codes", 0, 7, "--loop", slow, settled)
    assert result.returncode == 0, result.stderr
    time = np.linspace(1.2e-6, 1.6e-6, 401)
    expected = np.mean(40e-6 + 20e-6 * np.exp(-time / 1.0e-6))
    # a microsecond's time constant has not quite finished by the end of the run
    last = np.linspace(5.5e-6, 6.5e-6, 1001)
    final = np.mean(40e-6 + 20e-6 * np.exp(-last / 1.0e-6))
    assert figures["tail_at_ready_pct"] == [pytest.approx(100 * (expected - final) / final, rel=5e-3),
                                            pytest.approx(0.0, abs=1e-6)]
    assert figures["tail_at_ready_code0_ua"] == [pytest.approx(expected * 1e6, rel=1e-3)]
    assert figures["tail_final_code0_ua"] == [pytest.approx(final * 1e6, rel=1e-4)]
    assert figures["tail_final_code7_ua"] == [pytest.approx(50.0, rel=1e-4)]


def test_wake_command_fails_with_a_tail_file_short(wake_files, tmp_path):
    slow = loop_file(tmp_path / "tail0.txt", 60e-6, 40e-6, 1.0e-6, 1.6e-6)
    result, _ = run("wake", wake_files[0], wake_files[7], "--codes", 0, 7, "--loop", slow)
    assert_fails(result)
