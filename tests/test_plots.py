"""Tests of doc/plots.py: reading a run's data files, and its command line on broken runs."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
GARBLED = ROOT / "tests" / "cases" / "bad_comma.txt"
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from command_line import run_script  # noqa: E402
from measure import MeasureError  # noqa: E402

CUTOFFS = {"tt": (3, 2.0e6), "ss_cold": (7, 1.8e6), "ff_hot": (0, 2.2e6)}
WAKE_EDGES_US = {"EN": 0.5, "BIAS_OK": 0.7, "FC": 1.3, "CLAMP": 1.35, "READY": 2.35}
WAKE_TAU = 0.1e-6


def write_columns(path, scale, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([scale] + list(columns))
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in table) + "\n")
    return path


def butterworth(frequency, cutoff):
    ratio = frequency / cutoff
    return 1 / (1 - ratio ** 2 + 1j * math.sqrt(2) * ratio)


def ramp(time, at, rising, level=1.8):
    # a 10 ns edge centred on its time, so the half-level crossing is exact
    step = np.clip((time - at) / 10e-9 + 0.5, 0, 1)
    return level * (step if rising else 1 - step)


def make_run(folder):
    spec = folder / "spec"

    frequency = np.logspace(4, math.log10(20e6), 301)
    for corner, (code, cutoff) in CUTOFFS.items():
        response = butterworth(frequency, cutoff)
        write_columns(spec / "trim" / corner / "corner_load0p5.txt", frequency,
                      [response.real, response.imag])
        (spec / "trim" / corner / "command.log").write_text(
            f"f3db_27c_code0_mhz = 1.7\nq_27c_code0 = 0.70\ncode = {code}\nf3db_mhz = 2.03\n")

    # sample 2 at -40 dBc, sample 10 at -60 dBc: sample 2 comes first
    time = np.arange(0, 60e-6, 10e-9)
    phase = 2 * np.pi * 100e3 * time
    for sample, third in ((10, 1e-3), (2, 1e-2)):
        output = 0.15 * np.sin(phase) + 0.15 * third * np.sin(3 * phase)
        write_columns(spec / "hd3" / f"tt_sample_{sample}" / "hd3.txt", time, [output])

    time = np.arange(0, 6.5e-6, 5e-9)
    edges = {name: at * 1e-6 for name, at in WAKE_EDGES_US.items()}
    for code, final in ((0, 0.2), (7, 0.19)):
        since = np.maximum(time - edges["CLAMP"], 0)
        output = final * (1 - np.exp(-since / WAKE_TAU))
        x = 0.1 * (1 - np.exp(-since / WAKE_TAU))
        folder_wake = spec / "wake" / "tt"
        write_columns(folder_wake / f"wake_code{code}.txt", time,
                      [output, ramp(time, edges["EN"], True), ramp(time, edges["READY"], True),
                       x, ramp(time, edges["CLAMP"], False)])
        write_columns(folder_wake / f"wake_sequence_code{code}.txt", time,
                      [ramp(time, edges["FC"], False), ramp(time, edges["BIAS_OK"], True)])

    frequency = np.logspace(4, math.log10(2e6), 101)
    write_columns(spec / "noise" / "tt" / "noise.txt", frequency,
                  [100e-9 / np.sqrt(1 + (frequency / 1e6) ** 2)])
    return folder


@pytest.fixture
def run_folder(tmp_path):
    return make_run(tmp_path / "run")


def test_known_run(run_folder):
    data = plots.read_run(run_folder)

    for curve in data["ac"]:
        code, cutoff = CUTOFFS[curve["corner"]]
        assert curve["code"] == code
        assert curve["f3db"] == pytest.approx(cutoff, rel=2e-3)
        assert curve["gain_db"][0] == pytest.approx(0, abs=1e-3)
        # a second-order Butterworth is 10 log10(1 + 5^4) dB down at five times its cutoff
        above = np.interp(5 * cutoff, curve["frequency"], curve["gain_db"])
        assert above == pytest.approx(-27.96, abs=0.05)

    spectrum = data["hd3"]
    assert spectrum["folder"] == "tt_sample_2"
    assert spectrum["hd3_dbc"] == pytest.approx(-40, abs=0.05)
    assert spectrum["fundamental"] == pytest.approx(0.15, rel=1e-3)
    third = np.argmin(np.abs(spectrum["frequency"] - 300e3))
    assert spectrum["level_dbc"][third] == pytest.approx(-40, abs=0.05)

    expected = {name.lower(): (at - WAKE_EDGES_US["EN"]) * 1e-6
                for name, at in WAKE_EDGES_US.items() if name != "EN"}
    expected["settle"] = expected["clamp"] + WAKE_TAU * math.log(50)
    for record, final in zip(data["wake"], (0.2, 0.19)):
        events = record["events"]
        for name, value in expected.items():
            assert events[name] == pytest.approx(value, abs=3e-9), name
        assert events["final"] == pytest.approx(final, rel=1e-3)
        assert record["time"][0] == pytest.approx(-0.5e-6, abs=1e-12)

    assert data["noise"]["density"][0] == pytest.approx(100e-9, rel=1e-3)


def test_figures_printed(run_folder, capsys):
    plots.print_figures(plots.read_run(run_folder))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["ac_ss_cold_code"] == "7"
    assert float(lines["ac_ff_hot_f3db_mhz"]) == pytest.approx(2.2, rel=2e-3)
    assert float(lines["wake_code0_fc_us"]) == pytest.approx(0.8, abs=0.01)
    assert float(lines["wake_code7_final_mv"]) == pytest.approx(190, rel=1e-3)


# broken runs

def remove(path):
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()


MISSING = ["spec/trim/ss_cold/corner_load0p5.txt", "spec/trim/tt/command.log", "spec/hd3",
           "spec/wake/tt/wake_sequence_code7.txt", "spec/wake/tt/wake_code0.txt",
           "spec/noise/tt/noise.txt"]


@pytest.mark.parametrize("name", MISSING)
def test_missing_file_fails(run_folder, tmp_path, name):
    remove(run_folder / name)
    with pytest.raises((plots.PlotError, MeasureError)):
        plots.read_run(run_folder)

    out = tmp_path / "png"
    out.mkdir()
    result, _ = run_script(SCRIPT, run_folder, "--out", out)
    assert result.returncode == 1
    assert result.stderr.startswith("plots: ")
    assert not any(out.iterdir())


def test_missing_run_fails(tmp_path):
    result, _ = run_script(SCRIPT, tmp_path / "nothing", "--out", tmp_path)
    assert result.returncode == 1
    assert "no such folder" in result.stderr


@pytest.mark.parametrize("name", ["spec/trim/ff_hot/corner_load0p5.txt",
                                  "spec/hd3/tt_sample_2/hd3.txt",
                                  "spec/wake/tt/wake_code7.txt",
                                  "spec/wake/tt/wake_sequence_code0.txt",
                                  "spec/noise/tt/noise.txt"])
def test_garbled_data_fails(run_folder, tmp_path, name):
    shutil.copy(GARBLED, run_folder / name)
    with pytest.raises((plots.PlotError, MeasureError)):
        plots.read_run(run_folder)
    result, _ = run_script(SCRIPT, run_folder, "--out", tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("plots: ")


@pytest.mark.parametrize("log", ["code = three\n", "code = 8\n", "code = nan\n", "f3db_mhz = 2\n"])
def test_garbled_trim_log_fails(run_folder, log):
    (run_folder / "spec/trim/tt/command.log").write_text(log)
    with pytest.raises(plots.PlotError):
        plots.read_run(run_folder)


def test_negative_noise_fails(run_folder):
    path = run_folder / "spec/noise/tt/noise.txt"
    frequency = np.logspace(4, 6, 11)
    write_columns(path, frequency, [-1e-8 * np.ones(11)])
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.read_run(run_folder)


def test_wake_files_on_different_scales_fail(run_folder):
    path = run_folder / "spec/wake/tt/wake_sequence_code0.txt"
    time = np.arange(0, 6.5e-6, 10e-9)
    write_columns(path, time, [ramp(time, 1.3e-6, False), ramp(time, 0.7e-6, True)])
    with pytest.raises(plots.PlotError, match="different time scales"):
        plots.read_run(run_folder)


def test_wake_with_fc_rising_fails(run_folder):
    path = run_folder / "spec/wake/tt/wake_sequence_code7.txt"
    time = np.arange(0, 6.5e-6, 5e-9)
    write_columns(path, time, [ramp(time, 1.3e-6, True), ramp(time, 0.7e-6, True)])
    with pytest.raises(plots.PlotError, match="FC"):
        plots.read_run(run_folder)


def test_wake_with_ready_before_clamp_fails(run_folder):
    path = run_folder / "spec/wake/tt/wake_code0.txt"
    record = plots.measure.read_wrdata(path, count=5)
    output, enable, _, x, clamp = record.vectors
    write_columns(path, record.scale, [output, enable, ramp(record.scale, 1.0e-6, True), x, clamp])
    with pytest.raises(plots.PlotError, match="out of order"):
        plots.read_run(run_folder)
