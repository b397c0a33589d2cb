"""Tests of benches/measure.py against signals with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"
NGSPICE = CASES / "ngspice"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from command_line import run_script  # noqa: E402


# helpers

def write_wrdata(path, scale, vectors, names=None, single=False):
    """Write vectors as ngspice's wrdata does, complex ones as real and imaginary columns."""
    columns, header = [], []
    scale_name = "time" if not np.iscomplexobj(vectors[0]) else "frequency"
    for index, vector in enumerate(vectors):
        if not single or index == 0:
            columns.append(np.real(scale))
            header.append(scale_name)
        name = names[index] if names else None
        columns.append(np.real(vector))
        header.append(name)
        if np.iscomplexobj(vector):
            columns.append(np.imag(vector))
            header.append(name)
    lines = []
    if names:
        lines.append(" ".join(f"{name:<15}" for name in header))
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run(*arguments):
    result, figures = run_script(SCRIPT, *arguments)
    return result, {name: values[-1] for name, values in figures.items()}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def uneven_time(stop, step, seed=1):
    """Simulator-like time points: steps between 0.3 and 1 times step."""
    steps = np.random.default_rng(seed).uniform(0.3 * step, step, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def low_pass(frequency, f0, q, gain=1.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def second_order_f3db(f0, q):
    shape = 1 / q ** 2 - 2
    return f0 * math.sqrt((-shape + math.sqrt(shape ** 2 + 4)) / 2)


def poles_loop(frequency, gain, poles):
    s = 2j * np.pi * frequency
    loop = gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def exact_margin(gain, poles):
    """Unity-gain frequency by bisection on the analytic magnitude, and the phase margin."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / pole) for pole in poles)
    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugf = math.sqrt(low * high)
    return 180 - sum(math.degrees(math.atan(ugf / pole)) for pole in poles), ugf


SWEEP = np.logspace(3, 9, 6 * 20 + 1)


# reading wrdata

def test_ngspice_ac_layouts_read_alike():
    records = [measure.read_wrdata(NGSPICE / name, complex_values=True)
               for name in ("ac_paired.txt", "ac_paired_names.txt", "ac_single.txt",
                            "ac_single_names.txt")]
    for record in records:
        assert len(record.vectors) == 2
        np.testing.assert_array_equal(record.scale, records[0].scale)
        for vector, first in zip(record.vectors, records[0].vectors):
            np.testing.assert_array_equal(vector, first)
    assert records[1].names == ["v(outp)", "v(outn)"]
    np.testing.assert_array_equal(records[0].vectors[1], -records[0].vectors[0])
    assert abs(records[0].vectors[0][0]) == pytest.approx(0.5, rel=1e-4)


def test_ngspice_transient_with_header():
    record = measure.read_wrdata(NGSPICE / "hd3_names.txt")
    assert record.names == ["v(p)", "v(n)"]
    assert record.scale[0] == 0 and record.scale[-1] == pytest.approx(50e-6)


@pytest.mark.parametrize("names, single", [(None, False), (["a", "b", "c"], False),
                                           (["a", "b", "c"], True)])
def test_real_layouts(tmp_path, names, single):
    time = uneven_time(1e-6, 1e-8)
    vectors = [np.sin(time * 1e6), np.cos(time * 1e6), time * 1e5]
    path = write_wrdata(tmp_path / "three.txt", time, vectors, names, single)
    record = measure.read_wrdata(path)
    assert len(record.vectors) == 3
    for vector, expected in zip(record.vectors, vectors):
        np.testing.assert_allclose(vector, expected, rtol=1e-7, atol=1e-15)


def test_headerless_single_scale_is_told_from_paired(tmp_path):
    time = uneven_time(1e-6, 1e-8)
    vectors = [np.sin(time * 1e6), np.cos(time * 1e6), time * 1e5]
    path = write_wrdata(tmp_path / "single.txt", time, vectors, single=True)
    assert len(measure.read_wrdata(path).vectors) == 3
    with pytest.raises(MeasureError, match="scale columns differ"):
        measure.read_wrdata(path, count=2)


def test_vector_count_must_match(tmp_path):
    time = uneven_time(1e-6, 1e-8)
    path = write_wrdata(tmp_path / "two.txt", time, [time, 2 * time], names=["a", "b"])
    with pytest.raises(MeasureError, match="expected 3"):
        measure.read_wrdata(path, count=3)
    path = write_wrdata(tmp_path / "two_plain.txt", time, [time, 2 * time])
    with pytest.raises(MeasureError, match="do not hold"):
        measure.read_wrdata(path, count=3)


def test_real_and_complex_are_not_mixed_up():
    with pytest.raises(MeasureError, match="complex"):
        measure.read_wrdata(NGSPICE / "ac_paired_names.txt")
    with pytest.raises(MeasureError, match="real"):
        measure.read_wrdata(NGSPICE / "hd3_names.txt", complex_values=True)


@pytest.mark.parametrize("name, message", [
    ("bad_empty.txt", "empty"),
    ("bad_blank.txt", "empty"),
    ("bad_header_only.txt", "no data"),
    ("bad_word.txt", "cannot parse"),
    ("bad_comma.txt", "cannot parse"),
    ("bad_first_line.txt", "cannot parse"),
    ("bad_nan.txt", "NaN"),
    ("bad_inf.txt", "NaN"),
    ("bad_ragged.txt", "columns"),
    ("bad_truncated.txt", "columns"),
    ("bad_header_width.txt", "columns"),
    ("bad_gap.txt", "blank"),
    ("bad_backwards.txt", "does not increase"),
    ("bad_one_point.txt", "too few"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("command", [
    ["hd3", "{file}", "--f0", "100e3", "--cycles", "5"],
    ["pm", "{file}"],
])
@pytest.mark.parametrize("case", ["missing", "empty", "garbled"])
def test_every_command_fails_on_bad_input(tmp_path, command, case):
    path = tmp_path / "input.txt"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        path = CASES / "bad_comma.txt"
    result, _ = run(*[part.format(file=path) for part in command])
    assert_fails(result)


@pytest.mark.parametrize("arguments", [
    ["hd3", "x.txt", "--f0", "100e3"],
    ["hd3", "x.txt", "--f0", "-1", "--cycles", "5"],
    ["hd3", "x.txt", "--f0", "nan", "--cycles", "5"],
    ["pm"],
    ["settle", "x.txt", "--t0", "1e-6", "--band", "0.02"],
    ["nosuch", "x.txt"],
])
def test_bad_command_lines_fail(arguments):
    result, _ = run(*arguments)
    assert_fails(result)


# hd3

def hd3_signal(time, amplitude=0.15, third=0.01, f0=100e3):
    x = 2 * np.pi * f0 * time
    return amplitude * np.sin(x) + amplitude * third * np.sin(3 * x + 0.7)


@pytest.mark.parametrize("third, expected", [(0.01, -40.0), (0.001, -60.0), (0.1, -20.0)])
def test_hd3_known_ratio(third, expected):
    time = uneven_time(60e-6, 25e-9)
    values = 0.9 + hd3_signal(time, third=third) + 0.02 * np.sin(2 * np.pi * 200e3 * time)
    dbc, fundamental = measure.hd3(time, values, 100e3, 5)
    assert dbc == pytest.approx(expected, abs=0.02)
    assert fundamental == pytest.approx(0.15, rel=1e-3)


def test_hd3_of_p_minus_n(tmp_path):
    time = uneven_time(60e-6, 25e-9)
    signal = hd3_signal(time)
    path = write_wrdata(tmp_path / "pn.txt", time, [0.9 + signal / 2, 0.9 - signal / 2])
    result, figures = run("hd3", path, "--f0", "100e3", "--cycles", "5")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"hd3_dbc", "fund_mv"}
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert figures["fund_mv"] == pytest.approx(150.0, rel=1e-3)


def test_hd3_uses_the_last_periods():
    time = uneven_time(100e-6, 25e-9)
    values = np.where(time < 45e-6, hd3_signal(time, third=0.1), hd3_signal(time, third=0.01))
    dbc, _ = measure.hd3(time, values, 100e3, 5)
    assert dbc == pytest.approx(-40.0, abs=0.02)


def test_hd3_ngspice_case():
    result, figures = run("hd3", NGSPICE / "hd3_names.txt", "--f0", "100e3", "--cycles", "5")
    assert result.returncode == 0, result.stderr
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert figures["fund_mv"] == pytest.approx(150.0, rel=1e-3)


def test_hd3_fails_on_a_short_record():
    time = uneven_time(45e-6, 25e-9)
    with pytest.raises(MeasureError, match="shorter"):
        measure.hd3(time, hd3_signal(time), 100e3, 5)


def test_hd3_fails_without_the_fundamental():
    time = uneven_time(60e-6, 25e-9)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.hd3(time, hd3_signal(time), 200e3, 5)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.hd3(time, np.full_like(time, 0.9), 100e3, 5)


def test_hd3_fails_on_coarse_steps():
    time = uneven_time(60e-6, 400e-9)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.hd3(time, hd3_signal(time), 100e3, 5)


# settling and edges

def step(time, t0, tau, start, final):
    return np.where(time < t0, start, final + (start - final) * np.exp(-(time - t0) / tau))


@pytest.mark.parametrize("start, final, band, expected", [
    (0.0, 0.2, 0.02, math.log(50)),
    (0.0, -0.2, 0.02, math.log(50)),
    (1.0, 0.5, 0.02, math.log(50)),
    (0.0, 0.2, 0.01, math.log(100)),
    (0.0, 0.2, 0.04, math.log(25)),
])
def test_first_order_settling(start, final, band, expected):
    time = uneven_time(30e-6, 20e-9)
    values = step(time, 2e-6, 1e-6, start, final)
    settle, settled = measure.settle_time(time, values, 2e-6, band)
    assert settle == pytest.approx(expected * 1e-6, rel=1e-3)
    assert settled == pytest.approx(final, rel=1e-6)


def test_settling_counts_the_last_entry():
    time = np.array([0, 1, 2, 3, 10]) * 1e-6
    values = np.array([0, 1.0, 1.1, 1.0, 1.0])
    settle, _ = measure.settle_time(time, values, 0.0, 0.02)
    assert settle == pytest.approx(2.8e-6, rel=1e-9)


def test_settling_with_a_final_window():
    time = uneven_time(30e-6, 20e-9)
    values = step(time, 2e-6, 1e-6, 0, 0.2)
    settle, settled = measure.settle_time(time, values, 2e-6, 0.02, final_from=20e-6)
    assert settle == pytest.approx(math.log(50) * 1e-6, rel=1e-3)
    assert settled == pytest.approx(0.2, rel=1e-6)


def test_settle_ngspice_cases():
    record = measure.read_wrdata(NGSPICE / "step_up.txt", count=1)
    settle, settled = measure.settle_time(record.scale, record.vectors[0], 1e-6, 0.02)
    assert settle == pytest.approx(math.log(50) * 1e-6, abs=2e-9)
    assert settled == pytest.approx(1.0, rel=1e-4)
    record = measure.read_wrdata(NGSPICE / "step_down.txt", count=1)
    with pytest.raises(MeasureError, match="zero"):
        measure.settle_time(record.scale, record.vectors[0], 1e-6, 0.02)


def test_settle_fails_when_still_moving():
    time = uneven_time(10e-6, 20e-9)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settle_time(time, 0.2 * time / time[-1], 1e-6, 0.02)
    with pytest.raises(MeasureError, match="run longer"):
        measure.settle_time(time, step(time, 1e-6, 4e-6, 0, 0.2), 1e-6, 0.02)


def test_settle_fails_inside_the_final_window():
    time = uneven_time(10e-6, 20e-9)
    with pytest.raises(MeasureError, match="run longer"):
        measure.settle_time(time, step(time, 1e-6, 1e-6, 0, 0.2), 1e-6, 0.02, final_from=3e-6)


def test_settle_fails_on_zero():
    time = uneven_time(30e-6, 20e-9)
    with pytest.raises(MeasureError, match="zero"):
        measure.settle_time(time, step(time, 2e-6, 1e-6, 0.2, 0.0), 2e-6, 0.02)
    with pytest.raises(MeasureError, match="zero"):
        measure.settle_time(time, np.zeros_like(time), 2e-6, 0.02)


def test_rising_and_falling_edges():
    time = np.array([0, 1, 2, 3]) * 1e-6
    values = np.array([0.0, 1.0, 0.0, 0.0])
    assert measure.crossing_time(time, values, 0.25, rising=True) == pytest.approx(0.25e-6)
    assert measure.crossing_time(time, values, 0.25, rising=False) == pytest.approx(1.75e-6)
    with pytest.raises(MeasureError, match="no rising"):
        measure.crossing_time(time, values, 1.5, rising=True)


def test_edges_of_an_ngspice_pulse():
    delay = 0.5e-9
    record = measure.read_wrdata(NGSPICE / "pulse.txt", count=1)
    rising = measure.crossing_time(record.scale, record.vectors[0], 0.5, rising=True)
    falling = measure.crossing_time(record.scale, record.vectors[0], 0.5, rising=False)
    assert rising == pytest.approx((1 + math.log(2)) * 1e-6 + delay, abs=1e-9)
    assert falling == pytest.approx((11.001 + math.log(2)) * 1e-6 + delay, abs=1e-9)


# cutoff and Q

@pytest.mark.parametrize("q", [0.5, 1 / math.sqrt(2), 1.0, 2.0])
@pytest.mark.parametrize("gain", [1.0, -2.0])
def test_second_order_low_pass(q, gain):
    response = low_pass(SWEEP, 2e6, q, gain)
    f3db, dc_gain = measure.cutoff(SWEEP, response)
    assert f3db == pytest.approx(second_order_f3db(2e6, q), rel=2e-3)
    assert dc_gain == pytest.approx(20 * math.log10(abs(gain)), abs=1e-5)
    assert measure.second_order_q(SWEEP, response, f3db) == pytest.approx(q, rel=1e-3)


def test_parasitic_pole_moves_q_a_little():
    response = low_pass(SWEEP, 2e6, 1 / math.sqrt(2)) / (1 + 1j * SWEEP / 100e6)
    f3db, _ = measure.cutoff(SWEEP, response)
    assert measure.second_order_q(SWEEP, response, f3db) == pytest.approx(0.72, abs=0.02)


@pytest.mark.parametrize("name", ["ac_paired.txt", "ac_paired_names.txt", "ac_single.txt",
                                  "ac_single_names.txt"])
def test_f3db_ngspice_cases(name):
    record = measure.read_wrdata(NGSPICE / name, complex_values=True)
    response = measure.differential(record)
    f3db, dc_gain = measure.cutoff(record.scale, response, record.path)
    assert f3db == pytest.approx(2e6, rel=1e-3)
    assert dc_gain == pytest.approx(0.0, abs=1e-4)
    assert measure.second_order_q(record.scale, response, f3db) == pytest.approx(0.7071, abs=0.002)


def test_q_fails_on_a_fourth_order_response():
    response = low_pass(SWEEP, 2e6, 0.5412) * low_pass(SWEEP, 2e6, 1.3066)
    f3db, _ = measure.cutoff(SWEEP, response)
    assert f3db == pytest.approx(2e6, rel=2e-3)
    with pytest.raises(MeasureError, match="fit"):
        measure.second_order_q(SWEEP, response, f3db)


def test_f3db_fails_on_a_sweep_from_zero():
    frequency = np.linspace(0, 10e6, 101)
    with pytest.raises(MeasureError, match="not above zero"):
        measure.cutoff(frequency, low_pass(frequency, 2e6, 0.7071))


def test_f3db_fails_when_flat():
    flat = np.full(SWEEP.shape, 1.0 + 0j)
    with pytest.raises(MeasureError, match="never falls"):
        measure.cutoff(SWEEP, flat)


def test_f3db_fails_on_a_high_pass():
    s = 2j * np.pi * SWEEP
    high_pass = s ** 2 / (s ** 2 + s * 2 * np.pi * 2e6 / 0.7071 + (2 * np.pi * 2e6) ** 2)
    with pytest.raises(MeasureError, match="never falls"):
        measure.cutoff(SWEEP, high_pass)


# phase margin

@pytest.mark.parametrize("gain, poles", [
    (1000, [1e3]),
    (1000, [1e3, 1e6]),
    (300, [10e3, 2e6, 20e6]),
    (1000, [1e3, 100e3, 100e3]),
])
def test_phase_margin_known_loops(gain, poles):
    margin, ugf = measure.phase_margin(SWEEP, poles_loop(SWEEP, gain, poles))
    expected_margin, expected_ugf = exact_margin(gain, poles)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert ugf == pytest.approx(expected_ugf, rel=5e-3)


def test_phase_margin_of_a_single_pole_is_90():
    margin, ugf = measure.phase_margin(SWEEP, poles_loop(SWEEP, 1000, [1e3]))
    assert margin == pytest.approx(90.06, abs=0.05)
    assert ugf == pytest.approx(1e6, rel=1e-3)


def test_pm_ngspice_case():
    result, figures = run("pm", NGSPICE / "loop.txt")
    assert result.returncode == 0, result.stderr
    margin, ugf = exact_margin(1000, [1e3, 1e6])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=5e-3)


def test_pm_prints_the_worst_loop_in_either_order(tmp_path):
    good = write_wrdata(tmp_path / "good.txt", SWEEP, [poles_loop(SWEEP, 1000, [1e3, 10e6])])
    poor = write_wrdata(tmp_path / "poor.txt", SWEEP, [poles_loop(SWEEP, 1000, [1e3, 1e6])])
    poor_margin, poor_ugf = exact_margin(1000, [1e3, 1e6])
    for files in ([good, poor], [poor, good]):
        result, figures = run("pm", *files)
        assert result.returncode == 0, result.stderr
        assert figures == {"pm_deg": pytest.approx(poor_margin, abs=0.2),
                           "ugf_mhz": pytest.approx(poor_ugf / 1e6, rel=5e-3)}


def test_pm_of_inverted_loop_is_negative():
    margin, _ = measure.phase_margin(SWEEP, -poles_loop(SWEEP, 1000, [1e3, 1e6]))
    expected_margin, _ = exact_margin(1000, [1e3, 1e6])
    assert margin == pytest.approx(expected_margin - 180, abs=0.2)
    margin, _ = measure.phase_margin(SWEEP, -poles_loop(SWEEP, 1000, [1e3]))
    assert margin == pytest.approx(90.06 - 180, abs=0.05)


def test_pm_of_a_loop_with_a_right_half_plane_pole():
    # T = -A / (1 - s/p1) / (1 + s/p2): starts at -180 degrees and rises to -90
    s = 2j * np.pi * SWEEP
    loop = -1000 / (1 - s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 10e6))
    margin, ugf = measure.phase_margin(SWEEP, loop)
    # |T| = 1 where 1000 / sqrt(1 + (f/1e3)^2) / sqrt(1 + (f/10e6)^2) = 1
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = 1000 / math.hypot(1, middle / 1e3) / math.hypot(1, middle / 10e6)
        low, high = (middle, high) if value > 1 else (low, middle)
    expected_ugf = math.sqrt(low * high)
    # phase at the crossing: 180 + atan(f/p1) - atan(f/p2), taken below 0
    expected_margin = (math.degrees(math.atan(expected_ugf / 1e3))
                       - math.degrees(math.atan(expected_ugf / 10e6)))
    assert ugf == pytest.approx(expected_ugf, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert margin == pytest.approx(84.3, abs=0.5)


def test_pm_fails_below_one_or_without_crossing():
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(SWEEP, poles_loop(SWEEP, 0.5, [1e3]))
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(SWEEP, poles_loop(SWEEP, 10, [1e12]))


def test_pm_prints_an_inverted_loop_as_the_worst(tmp_path):
    good = write_wrdata(tmp_path / "good.txt", SWEEP, [poles_loop(SWEEP, 1000, [1e3, 10e6])])
    inverted = write_wrdata(tmp_path / "inverted.txt", SWEEP,
                            [-poles_loop(SWEEP, 1000, [1e3, 1e6])])
    for files in ([good, inverted], [inverted, good]):
        result, figures = run("pm", *files)
        assert result.returncode == 0, result.stderr
        assert figures["pm_deg"] < 0


def test_pm_fails_if_any_loop_fails(tmp_path):
    good = write_wrdata(tmp_path / "good.txt", SWEEP, [poles_loop(SWEEP, 1000, [1e3, 10e6])])
    flat = write_wrdata(tmp_path / "flat.txt", SWEEP, [poles_loop(SWEEP, 10, [1e12])])
    result, _ = run("pm", good, flat)
    assert_fails(result)


# tones

def two_tones(time, low=0.3, high=0.01):
    return low * np.sin(2 * np.pi * 1e6 * time + 0.3) + high * np.sin(2 * np.pi * 18e6 * time)


def test_tone_amplitudes():
    time = uneven_time(5e-6, 0.5e-9)
    values = 0.9 + two_tones(time)
    assert measure.tone_amplitude(time, values, 1e6, 3) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, values, 18e6, 54) == pytest.approx(0.01, rel=1e-3)


def tone_ngspice(name, frequency, cycles):
    record = measure.read_wrdata(NGSPICE / name, count=1)
    return measure.tone_amplitude(record.scale, record.vectors[0], frequency, cycles)


def test_tone_ngspice_cases():
    gain = tone_ngspice("tone1_out.txt", 1e6, 2) / tone_ngspice("tone1_in.txt", 1e6, 2)
    assert 20 * math.log10(gain) == pytest.approx(-3.0103, abs=0.005)
    assert tone_ngspice("tone1_in.txt", 1e6, 2) == pytest.approx(0.2, rel=2e-3)
    # ngspice's trapezoidal steps of 2.5 ns read 0.06 dB low at 18 MHz on their own
    gain = tone_ngspice("tone18_out.txt", 18e6, 18) / tone_ngspice("tone18_in.txt", 18e6, 18)
    assert -20 * math.log10(gain) == pytest.approx(10 * math.log10(1 + 18 ** 2), abs=0.1)


def test_tone_fails_on_short_or_coarse_records():
    time = uneven_time(5e-6, 0.5e-9)
    with pytest.raises(MeasureError, match="shorter"):
        measure.tone_amplitude(time, two_tones(time), 1e6, 6)
    time = uneven_time(5e-6, 5e-9)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.tone_amplitude(time, two_tones(time), 18e6, 54)


# tuning loop

def test_hold_lag_of_half_a_200_ns_period():
    assert measure.hold_lag_deg(400e3, 100e-9) == pytest.approx(14.4)
    assert measure.hold_lag_deg(800e3, 100e-9) == pytest.approx(28.8)
    assert measure.hold_lag_deg(0.0, 100e-9) == 0.0


@pytest.mark.parametrize("frequency, delay", [(-1.0, 1e-9), (1e6, -1e-9), (float("nan"), 1e-9)])
def test_hold_lag_refuses_nonsense(frequency, delay):
    with pytest.raises(MeasureError):
        measure.hold_lag_deg(frequency, delay)


def broken_loop(frequency, loop, driver, load, injected=1.0):
    """The two runs of double injection on a loop whose driver is -A v_load behind impedance
    driver and whose load is impedance load, with A chosen so that the closed loop's gain is
    loop: v_driver and v_load with 1 V in series, and the current on into the driver with
    injected amperes into the load's side."""
    ratio = driver / load
    amplification = loop * (1 + ratio)
    v_load = 1 / (1 + amplification + ratio)
    node = injected * driver / (1 + amplification + ratio)
    return v_load - 1, v_load, injected - node / load


def hold_break(frequency):
    """C_T's 2.9 pF against a 0.8 pF hold behind 10 kOhm"""
    s = 2j * np.pi * frequency
    return 1 / (s * 2.9e-12), 10e3 + 1 / (s * 0.8e-12)


def test_double_injection_reads_a_loaded_break():
    loop = poles_loop(SWEEP, 1000, [1e3, 2e6])
    driver, load = hold_break(SWEEP)
    v_driver, v_load, into_driver = broken_loop(SWEEP, loop, driver, load)
    gain = measure.double_injection(v_driver, v_load, into_driver)
    np.testing.assert_allclose(gain, loop, rtol=1e-9)
    margin, ugf = measure.phase_margin(SWEEP, gain)
    expected_margin, expected_ugf = exact_margin(1000, [1e3, 2e6])
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert ugf == pytest.approx(expected_ugf, rel=5e-3)
    # the series source alone reads the crossover 14% high with 11 degrees too much margin
    single_margin, single_ugf = measure.phase_margin(SWEEP, -v_driver / v_load)
    assert single_ugf / ugf == pytest.approx(1.144, abs=0.005)
    assert single_margin - margin == pytest.approx(10.8, abs=0.3)


def test_double_injection_of_a_load_that_draws_nothing_is_the_voltage_ratio():
    loop = poles_loop(SWEEP, 300, [2e3])
    v_load = 1 / (1 + loop)
    gain = measure.double_injection(v_load - 1, v_load, np.ones_like(v_load))
    np.testing.assert_array_equal(gain, (1 - v_load) / v_load)


def test_double_injection_with_another_injected_current():
    loop = poles_loop(SWEEP, 1000, [1e3, 2e6])
    driver, load = hold_break(SWEEP)
    v_driver, v_load, into_driver = broken_loop(SWEEP, loop, driver, load, injected=2e-6)
    np.testing.assert_allclose(measure.double_injection(v_driver, v_load, into_driver, 2e-6), loop,
                               rtol=1e-9)
    assert not np.allclose(measure.double_injection(v_driver, v_load, into_driver), loop, rtol=0.1)


def test_double_injection_is_the_same_with_the_impedances_swapped():
    # a light load and a stiff driver, then the other way round
    loop = poles_loop(SWEEP, 1000, [1e3, 2e6])
    for driver, load in ((100.0, 1e6), (1e6, 100.0)):
        runs = broken_loop(SWEEP, loop, driver * np.ones_like(SWEEP), load * np.ones_like(SWEEP))
        np.testing.assert_allclose(measure.double_injection(*runs), loop, rtol=1e-9)


@pytest.mark.parametrize("driver, load, into_driver, injected", [
    ([1.0, 2.0], [1.0], [0.5, 0.5], 1.0),
    ([], [], [], 1.0),
    ([1.0, float("nan")], [1.0, 1.0], [0.5, 0.5], 1.0),
    ([1.0, 1.0], [1.0, 0.0], [0.5, 0.5], 1.0),
    ([1.0, 1.0], [1.0, 1.0], [0.5, 0.5], 0.0),
    ([2.0], [1.0], [0.0], 1.0),
], ids=["lengths", "empty", "nan", "no_load_voltage", "no_current", "no_return_ratio"])
def test_double_injection_refuses_bad_runs(driver, load, into_driver, injected):
    with pytest.raises(MeasureError):
        measure.double_injection(np.array(driver, dtype=complex), np.array(load, dtype=complex),
                                 np.array(into_driver, dtype=complex), injected)


def test_range_left_on_the_nearer_side():
    assert measure.range_left_pct(-0.3, -0.5, 0.5) == pytest.approx(20.0)
    assert measure.range_left_pct(0.3, -0.5, 0.5) == pytest.approx(20.0)
    assert measure.range_left_pct(0.1, -0.4, 0.6) == pytest.approx(50.0)
    assert measure.range_left_pct(0.45, -0.5, 0.55) == pytest.approx(100 * 0.1 / 1.05)


def test_range_left_outside_is_negative():
    assert measure.range_left_pct(0.6, -0.5, 0.5) == pytest.approx(-10.0)
    assert measure.range_left_pct(-0.7, -0.5, 0.5) == pytest.approx(-20.0)


@pytest.mark.parametrize("low, high", [(0.5, -0.5), (0.2, 0.2)])
def test_range_left_refuses_an_empty_range(low, high):
    with pytest.raises(MeasureError):
        measure.range_left_pct(0.0, low, high)


def test_range_left_refuses_a_nan():
    with pytest.raises(MeasureError):
        measure.range_left_pct(float("nan"), -0.5, 0.5)


def test_mean_over_whole_chopper_periods_drops_the_ripple():
    # 1.2 plus a 400 ns square wave of +-0.05 after a start at 0.8: the last 2 us is five periods
    time = np.arange(0, 8e-6 + 1e-10, 1e-9)
    values = np.where(time < 1e-6, 0.8, 1.2 + 0.05 * np.sign(np.sin(2 * np.pi * time / 400e-9 + 0.1)))
    assert measure.mean_over_last(time, values, 2e-6) == pytest.approx(1.2, abs=2e-4)
    # a ramp's mean over its last quarter is the value at its middle
    ramp = np.linspace(0, 4, 401)
    assert measure.mean_over_last(ramp, 2 * ramp, 1.0) == pytest.approx(7.0)
    assert measure.mean_over_last(ramp, 2 * ramp, 2.0) == pytest.approx(6.0)


@pytest.mark.parametrize("time, values, span", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 1.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.5),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], 0.5),
    ([0.0], [1.0], 0.5),
], ids=["span_fills_record", "zero_span", "short_values", "time_falls", "nan", "one_point"])
def test_mean_over_last_refuses_bad_records(time, values, span):
    with pytest.raises(MeasureError):
        measure.mean_over_last(np.array(time), np.array(values), span)


def test_chop_residual_known_values():
    offset, residual = measure.chop_residual(0.9, 1.1, 1.02)
    assert offset == pytest.approx(10.0)
    assert residual == pytest.approx(2.0)
    # the phases in the other order turn the offset's sign only
    offset, residual = measure.chop_residual(1.1, 0.9, 0.97)
    assert offset == pytest.approx(-10.0)
    assert residual == pytest.approx(-3.0)
    # the mean is of the two phases, not of the three values
    assert measure.chop_residual(0.5, 1.5, 1.0) == pytest.approx((50.0, 0.0))


@pytest.mark.parametrize("low, high, chopped", [
    (0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, float("nan")), (float("inf"), 1.0, 1.0)])
def test_chop_residual_refuses_bad_scales(low, high, chopped):
    with pytest.raises(MeasureError):
        measure.chop_residual(low, high, chopped)
