"""Tests of benches/tuneloop.py at its command line, with a stand-in ngspice."""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import fake_ngspice  # noqa: E402
import fake_tune_ngspice as fake  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from command_line import check_settled, command_bench, journal, run_script  # noqa: E402

# STILLWAKE_BENCHES runs these tests against another copy of the bench scripts
TUNELOOP = Path(os.environ.get("STILLWAKE_BENCHES", ROOT / "benches")) / "tuneloop.py"
CORNER_TEMP = -40.0
HOLD_DELAY = 100e-9
SIDE = trim.LOADS_UM["0p5"]
STEERS = {"low": 0.55, "high": 1.25}
SEARCH = [f"search_code{code}" for code in range(8)]

# the stand-in's search picks code 5, and the nominal code is 4
TRIMMED = 5
LABELS = ["code5_nofc", "code5_fc", "code4_nofc", "code4_fc"]
END_OF_RANGE = "the loop is at an end of its range at every code and fast-charge state run"


def retries(deck):
    return [f"{deck}_{suffix}" for suffix, _ in trim.RETRIES]


def every_attempt(deck):
    """A deck, each of its retries and its settled rerun, by file stem."""
    return ",".join([deck] + retries(deck) + [f"{deck}_settled", f"{deck}_settled_klu"])


def retries_only(deck):
    return ",".join(retries(deck) + [f"{deck}_settled", f"{deck}_settled_klu"])


def run_tuneloop(tmp_path, with_ngspice=True, **misbehaving):
    header = f".temp {CORNER_TEMP:g}\n.param vdd=1.62\n.param vccd=1.6\n"
    tools, signoff = command_bench(tmp_path, CASES / "fake_tune_ngspice.py", header, with_ngspice)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_TEMP=f"{CORNER_TEMP:g}",
                       FAKE_NGSPICE_JOURNAL=str(tmp_path / "journal.txt"), **signoff)
    if not with_ngspice:
        environment["PATH"] = str(tools)
    for name, value in misbehaving.items():
        environment[f"FAKE_NGSPICE_{name.upper()}"] = value
    return run_script(TUNELOOP, cwd=ROOT, env=environment, timeout=60)


def parameters(loop):
    return ",".join(f"{value:g}" for value in loop)


def chosen_code(scale=1.0):
    return trim.choose({code: fake_ngspice.cutoff_mhz(code, 27, 1.8, SIDE) * scale for code in range(8)})


def figure_names(labels, at_range_end=(), complete=True):
    """The figures in the order that the command prints them."""
    names = ["code"]
    for label in labels:
        names += [f"x_{label}", f"gain_100hz_{label}_db"]
        if label in at_range_end:
            names.append(f"at_range_end_{label}")
        else:
            names += [f"pm_{label}_deg", f"crossover_{label}_khz"]
    if not complete:
        return names
    return names + ["pm_deg", "x", "x_min", "x_max", "range_left_pct", "offset_feed_pct",
                    "chop_residual_feed_pct"]


def loop_decks(labels):
    return [f"loop_{label}" for label in labels]


def range_decks(code):
    return [f"range_code{code}_{side}" for side in STEERS]


def chopper_decks(code):
    return [f"phase_code{code}_high", f"chopped_code{code}"]


# known loops

def crossover(gain, pole1, pole2):
    """Where |T| = 1, from the quadratic in f squared"""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def margin(gain, pole1, pole2):
    frequency = crossover(gain, pole1, pole2)
    phase = math.degrees(math.atan(frequency / pole1) + math.atan(frequency / pole2))
    return 180 - phase - 360 * frequency * HOLD_DELAY


def gain_100hz_db(gain, pole1, pole2):
    return 20 * math.log10(gain / abs((1 + 1j * 100 / pole1) * (1 + 1j * 100 / pole2)))


def at_code(loop, code):
    gain, pole1, pole2 = loop
    return gain * fake.LOOP_GAIN_PER_CODE ** (code - 4), pole1, pole2


def code_and_fast(label):
    code, state = label.split("_")
    return int(code[len("code"):]), state == "fc"


def x_of(label):
    return fake.loop_scale(*code_and_fast(label)) - 1


def default_loop(label):
    code, fast = code_and_fast(label)
    return at_code(fake.LOOPS[fast], code)


def assert_loop(figures, label, loop):
    assert figures[f"pm_{label}_deg"] == [pytest.approx(margin(*loop), abs=0.05)]
    assert figures[f"crossover_{label}_khz"] == [pytest.approx(crossover(*loop) / 1e3, rel=1e-3)]
    assert figures[f"gain_100hz_{label}_db"] == [pytest.approx(gain_100hz_db(*loop), abs=1e-3)]
    assert figures[f"x_{label}"] == [pytest.approx(x_of(label), abs=1e-6)]


def assert_range(figures, code):
    x = fake.loop_scale(code, False) - 1
    low = fake.range_scale(code, STEERS["low"]) - 1
    high = fake.range_scale(code, STEERS["high"]) - 1
    assert figures["x"] == [pytest.approx(x, abs=1e-6)]
    assert figures["x_min"] == [pytest.approx(low, abs=1e-6)]
    assert figures["x_max"] == [pytest.approx(high, abs=1e-6)]
    assert figures["range_left_pct"] == [pytest.approx(100 * min(x - low, high - x) / (high - low), rel=1e-5)]


def offset_pct(low, high):
    return 100 * (high - low) / (high + low)


def residual_pct(low, high, chopped):
    return 100 * (2 * chopped - high - low) / (high + low)


def assert_chopper(figures, code, phase_offset=fake.PHASE_OFFSET, chopped_offset=fake.CHOPPED_OFFSET):
    low = fake.loop_scale(code, False)
    high, chopped = low + phase_offset, low + chopped_offset
    assert figures["offset_feed_pct"] == [pytest.approx(offset_pct(low, high), rel=1e-5)]
    assert figures["chop_residual_feed_pct"] == [pytest.approx(residual_pct(low, high, chopped), rel=1e-5)]


SLOW, FAST = fake.LOOPS[False], fake.LOOPS[True]

# four loops a few degrees apart in margin, lowest first
SPREAD = [(500.0, 1.2e3, 1.0e6), (450.0, 1.2e3, 1.1e6), (330.0, 1.4e3, 1.5e6), (200.0, 2.0e3, 2.5e6)]


@pytest.mark.parametrize("lowest", LABELS)
def test_margin_is_the_lowest_of_four_known_loops(tmp_path, lowest):
    start = LABELS.index(lowest)
    loops = {label: SPREAD[(index - start) % len(LABELS)] for index, label in enumerate(LABELS)}
    overrides = {f"loop_{label}": parameters(loop) for label, loop in loops.items()}
    result, figures = run_tuneloop(tmp_path, **overrides)
    assert result.returncode == 0, result.stderr
    assert list(figures) == figure_names(LABELS)

    margins = sorted(margin(*loop) for loop in SPREAD)
    assert all(upper - lower > 2 for lower, upper in zip(margins, margins[1:]))
    for label, loop in loops.items():
        assert_loop(figures, label, loop)
    assert figures["pm_deg"] == [pytest.approx(margin(*loops[lowest]), abs=0.05)]
    assert figures["pm_deg"] == [pytest.approx(margins[0], abs=0.05)]

    assert chosen_code() == TRIMMED
    assert figures["code"] == [TRIMMED]
    assert_range(figures, TRIMMED)


@pytest.mark.parametrize("nofc, fc", [(SLOW, FAST), (FAST, SLOW)], ids=["fc_lower", "nofc_lower"])
def test_loops_scale_with_the_code(tmp_path, nofc, fc):
    result, figures = run_tuneloop(tmp_path, loop_nofc=parameters(nofc), loop_fc=parameters(fc))
    assert result.returncode == 0, result.stderr
    for code in (TRIMMED, 4):
        assert_loop(figures, f"code{code}_nofc", at_code(nofc, code))
        assert_loop(figures, f"code{code}_fc", at_code(fc, code))
    lowest = min(margin(*at_code(loop, code)) for loop in (nofc, fc) for code in (TRIMMED, 4))
    assert figures["pm_deg"] == [pytest.approx(lowest, abs=0.05)]
    assert lowest == pytest.approx(margin(*at_code(FAST, TRIMMED)))


def test_figures_in_round_numbers(tmp_path):
    result, figures = run_tuneloop(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"code": 5,
                "x_code5_nofc": -0.08, "x_code5_fc": -0.04, "x_code4_nofc": -0.13, "x_code4_fc": -0.09,
                "x": -0.08, "x_min": -0.47, "x_max": 0.57, "range_left_pct": 37.5,
                "offset_feed_pct": 0.968784, "chop_residual_feed_pct": 0.0538213}
    for name, value in expected.items():
        assert figures[name] == [pytest.approx(value)], name
    margins = {"code5_nofc": 57.77, "code5_fc": 44.99, "code4_nofc": 60.48, "code4_fc": 48.27}
    crossovers = {"code5_nofc": 443.1, "code5_fc": 534.3, "code4_nofc": 405.4, "code4_fc": 492.8}
    gains = {"code5_nofc": 50.35, "code5_fc": 53.86, "code4_nofc": 49.52, "code4_fc": 53.03}
    for label in LABELS:
        assert figures[f"pm_{label}_deg"] == [pytest.approx(margins[label], abs=0.05)]
        assert figures[f"crossover_{label}_khz"] == [pytest.approx(crossovers[label], abs=0.1)]
        assert figures[f"gain_100hz_{label}_db"] == [pytest.approx(gains[label], abs=0.01)]
    assert figures["pm_deg"] == [pytest.approx(44.99, abs=0.05)]


def test_decks_on_disk(tmp_path):
    result, _ = run_tuneloop(tmp_path)
    assert result.returncode == 0, result.stderr
    assert journal(tmp_path) == SEARCH + loop_decks(LABELS) + range_decks(TRIMMED) + chopper_decks(TRIMMED)

    run = tmp_path / "run"
    for name in loop_decks(LABELS):
        deck = (run / f"{name}.sp").read_text()
        control = deck[deck.index(".control\n"):deck.index(".endc\n")].splitlines()
        assert control[-6:] == ["ac dec 40 100 1g", "wrdata loop_v.txt v(ct) v(xg)",
                                "alter @vinj[acmag]=0", "alter @iinj[acmag]=1",
                                "ac dec 40 100 1g", "wrdata loop_i.txt i(vinj)"]
        assert deck.count("\nvinj xg ct dc 0 ac 1\n") == 1 and "vsteer" not in deck
        assert deck.count("\niinj 0 xg dc 0 ac 0\n") == 1
        assert (run / f"{name}_v.txt").read_text() != "" and (run / f"{name}_i.txt").read_text() != ""
    assert (run / "loop_code4_fc.sp").read_text().count("rfc hi_src fc_in") == 1
    assert (run / "loop_code5_nofc.sp").read_text().count("rfc lo_src fc_in") == 1
    assert (run / "loop_code5_fc.sp").read_text().count("rt0 hi_src trim0") == 1

    assert sorted(path.name for path in run.glob("range_code*.sp")) == ["range_code5_high.sp",
                                                                        "range_code5_low.sp"]
    for side, steer in STEERS.items():
        lines = (run / f"range_code5_{side}.sp").read_text().splitlines()
        assert [line for line in lines if line.startswith("vsteer")] == [f"vsteer xg 0 {steer:g}"]
        assert sum(line.startswith("let scale = ") for line in lines) == 1
        assert "rfc lo_src fc_in 1k" in lines and "vinj" not in "\n".join(lines)
    assert not [path.name for path in run.glob("*.sp") if path.stem.endswith(("_sparse", "_settle"))]


def test_trim_code_4_runs_two_loop_decks(tmp_path):
    result, figures = run_tuneloop(tmp_path, cutoff_scale="1.07")
    assert result.returncode == 0, result.stderr
    assert chosen_code(1.07) == 4
    labels = ["code4_nofc", "code4_fc"]
    assert list(figures) == figure_names(labels)
    assert figures["code"] == [4]
    assert_loop(figures, "code4_nofc", SLOW)
    assert_loop(figures, "code4_fc", FAST)
    assert figures["pm_deg"] == [pytest.approx(margin(*FAST), abs=0.05)]
    assert figures["x"] == figures["x_code4_nofc"]
    assert_range(figures, 4)
    assert_chopper(figures, 4)
    assert journal(tmp_path) == SEARCH + loop_decks(labels) + range_decks(4) + chopper_decks(4)


# a loop opened between C_T and the hold

def single_reading(label):
    """Margin and crossover that the series source alone, -v(ct)/v(xg), reads at the stand-in's
    break"""
    code, fast = code_and_fast(label)
    frequency = np.logspace(2, 9, 7 * 40 + 1)
    runs = [fake.opened_loop(f, code, fast, f"loop_{label}", 1.0, 0.0) for f in frequency]
    reading, crossover = measure.phase_margin(frequency, np.array([-run["v(ct)"] / run["v(xg)"]
                                                                   for run in runs]))
    return reading - measure.hold_lag_deg(crossover, HOLD_DELAY), crossover


@pytest.mark.parametrize("hold_pf", [fake.HOLD_PF, 2.9], ids=["hold_0p8", "hold_as_c_t"])
def test_loaded_break_gives_the_closed_loops_margin(tmp_path, monkeypatch, hold_pf):
    result, figures = run_tuneloop(tmp_path, hold_pf=f"{hold_pf:g}")
    assert result.returncode == 0, result.stderr
    monkeypatch.setenv("FAKE_NGSPICE_HOLD_PF", f"{hold_pf:g}")
    for label in LABELS:
        assert_loop(figures, label, default_loop(label))
        reading, crossover = single_reading(label)
        assert reading - figures[f"pm_{label}_deg"][0] > 4
        assert crossover / 1e3 > 1.1 * figures[f"crossover_{label}_khz"][0]
    assert figures["pm_deg"] == [pytest.approx(margin(*at_code(FAST, TRIMMED)), abs=0.05)]


def test_break_at_a_load_that_draws_nothing(tmp_path):
    decks = ",".join(loop_decks(LABELS))
    result, figures = run_tuneloop(tmp_path, unloaded=decks)
    assert result.returncode == 0, result.stderr
    for label in LABELS:
        assert_loop(figures, label, default_loop(label))


@pytest.mark.parametrize("misbehaving, reason", [
    ({"no_current_run": "loop_code4_nofc"}, "ngspice failed on loop_code4_nofc.sp, see loop_code4_nofc.log"),
    ({"short_current_run": "loop_code5_fc"},
     "loop_code5_fc: the voltage and current runs are not at the same frequencies"),
], ids=["no_current_run", "short_current_run"])
def test_bad_current_runs_fail(tmp_path, misbehaving, reason):
    result, figures = run_tuneloop(tmp_path, **misbehaving)
    assert result.returncode != 0
    assert result.stderr == f"tuneloop: {reason}\n"
    assert "pm_deg" not in figures


# loops held at an end of their range

BELOW_0DB = {"loop_code5_nofc": "0.8,1.4e3,1.5e6", "loop_code5_fc": "0.5,1.2e3,1.1e6"}


def test_trimmed_code_at_a_range_end(tmp_path):
    result, figures = run_tuneloop(tmp_path, **BELOW_0DB)
    assert result.returncode == 0, result.stderr
    ends = {"code5_nofc", "code5_fc"}
    assert list(figures) == figure_names(LABELS, ends)
    for label in ends:
        assert figures[f"at_range_end_{label}"] == [1]
        assert figures[f"x_{label}"] == [pytest.approx(x_of(label), abs=1e-6)]
    assert figures["gain_100hz_code5_nofc_db"] == [pytest.approx(gain_100hz_db(0.8, 1.4e3, 1.5e6), abs=1e-3)]
    assert figures["gain_100hz_code5_nofc_db"][0] < -1.9
    assert_loop(figures, "code4_nofc", SLOW)
    assert_loop(figures, "code4_fc", FAST)
    assert figures["pm_deg"] == [pytest.approx(margin(*FAST), abs=0.05)]
    assert_range(figures, TRIMMED)


@pytest.mark.parametrize("label, lowest", [("code5_fc", "code4_fc"), ("code4_nofc", "code5_fc"),
                                           ("code4_fc", "code5_fc")])
def test_one_loop_at_a_range_end_leaves_the_others(tmp_path, label, lowest):
    result, figures = run_tuneloop(tmp_path, **{f"loop_{label}": "0.9,1e3,1e6"})
    assert result.returncode == 0, result.stderr
    assert list(figures) == figure_names(LABELS, {label})
    assert figures[f"at_range_end_{label}"] == [1]
    computed = {other: margin(*default_loop(other)) for other in LABELS if other != label}
    assert min(computed, key=computed.get) == lowest
    for other, value in computed.items():
        assert figures[f"pm_{other}_deg"] == [pytest.approx(value, abs=0.05)]
    assert figures["pm_deg"] == [pytest.approx(computed[lowest], abs=0.05)]


def test_unity_gain_at_100hz_is_a_range_end(tmp_path):
    # a load that draws no current, so that T is exactly 1
    result, figures = run_tuneloop(tmp_path, loop_code4_fc="1,1e30,1e30", unloaded="loop_code4_fc")
    assert result.returncode == 0, result.stderr
    assert figures["gain_100hz_code4_fc_db"] == [0.0]
    assert figures["at_range_end_code4_fc"] == [1]
    assert "pm_code4_fc_deg" not in figures
    assert figures["pm_deg"] == [pytest.approx(margin(*at_code(FAST, TRIMMED)), abs=0.05)]


def test_zero_gain_is_a_range_end(tmp_path):
    result, figures = run_tuneloop(tmp_path, loop_code4_nofc="0,1.4e3,1.5e6")
    assert result.returncode == 0, result.stderr
    assert figures["at_range_end_code4_nofc"] == [1]


@pytest.mark.parametrize("scale, labels", [("1", LABELS), ("1.07", ["code4_nofc", "code4_fc"])],
                         ids=["trimmed_code_5", "trimmed_code_4"])
def test_every_loop_at_a_range_end_fails(tmp_path, scale, labels):
    result, figures = run_tuneloop(tmp_path, cutoff_scale=scale, loop_nofc="0.5,1.4e3,1.5e6",
                                   loop_fc="0.6,1.2e3,1.1e6")
    assert result.returncode != 0
    assert result.stderr == f"tuneloop: {END_OF_RANGE}\n"
    assert list(figures) == figure_names(labels, set(labels), complete=False)
    assert all(figures[f"at_range_end_{label}"] == [1] for label in labels)
    assert not list((tmp_path / "run").glob("range_code*.sp"))
    assert not list((tmp_path / "run").glob("*chop*.sp"))


# the chopper's two phases and the chopped loop

@pytest.mark.parametrize("phase_offset, chopped_offset", [(0.018, 0.0095), (0.05, 0.0), (-0.03, -0.012)])
def test_chopper_figures_from_known_scales(tmp_path, phase_offset, chopped_offset):
    result, figures = run_tuneloop(tmp_path, phase_offset=f"{phase_offset:g}",
                                   chopped_offset=f"{chopped_offset:g}")
    assert result.returncode == 0, result.stderr
    assert list(figures) == figure_names(LABELS)
    assert_chopper(figures, TRIMMED, phase_offset, chopped_offset)


def test_chopper_figures_in_round_numbers(tmp_path):
    # phases at 0.92 and 1.08 around a mean of 1, and the chopped loop at 1.0005
    result, figures = run_tuneloop(tmp_path, phase_offset="0.16", chopped_offset="0.0805")
    assert result.returncode == 0, result.stderr
    assert figures["offset_feed_pct"] == [pytest.approx(8.0, rel=1e-6)]
    assert figures["chop_residual_feed_pct"] == [pytest.approx(0.05, rel=1e-5)]


@pytest.mark.parametrize("phase_offset", [0.02, -0.02], ids=["high_above", "high_below"])
def test_offset_takes_the_sign_of_high_less_low(tmp_path, phase_offset):
    # With the chopped loop sitting on the low phase, the residual is the offset with its sign turned.
    result, figures = run_tuneloop(tmp_path, phase_offset=f"{phase_offset:g}", chopped_offset="0")
    assert result.returncode == 0, result.stderr
    low = fake.loop_scale(TRIMMED, False)
    (offset,), (residual,) = figures["offset_feed_pct"], figures["chop_residual_feed_pct"]
    assert math.copysign(1, offset) == math.copysign(1, phase_offset)
    assert offset == pytest.approx(offset_pct(low, low + phase_offset), rel=1e-5)
    assert residual == pytest.approx(-offset, rel=1e-5)


def test_chopper_decks_on_disk(tmp_path):
    result, _ = run_tuneloop(tmp_path)
    assert result.returncode == 0, result.stderr
    run = tmp_path / "run"

    phase = (run / "phase_code5_high.sp").read_text().splitlines()
    assert [line for line in phase if line.startswith(("rch", "rsm", "vch", "vsm"))] == [
        "rch hi_src chop_in 1k", "rsm hi_src smp_in 1k"]
    assert "vinj xg ct dc 0" in phase and "op" in phase and "print scale" in phase
    assert not [line for line in phase if line.startswith(("ac ", "tran ", "wrdata", "vsteer"))]
    assert "rfc lo_src fc_in 1k" in phase and "rt0 hi_src trim0 1k" in phase

    chopped = (run / "chopped_code5.sp").read_text().splitlines()
    assert [line for line in chopped if line.startswith(("rch", "rsm", "vch", "vsm"))] == [
        "vch ch_src 0 pulse(0 {vdd} 0.3u 1n 1n 199n 400n)",
        "vsm sm_src 0 pulse({vdd} 0 0.2u 1n 1n 149n 200n)",
        "rch ch_src chop_in 1k", "rsm sm_src smp_in 1k"]
    assert "rch lo_src chop_in 1k" not in chopped and "rsm hi_src smp_in 1k" not in chopped
    assert [line for line in chopped if line.startswith("tran")] == ["tran 5n 1.2e-05 0 5n uic"]
    assert "wrdata chopped.txt scale" in chopped and "vinj xg ct dc 0" in chopped
    assert "op" not in chopped and "rfc lo_src fc_in 1k" in chopped and "rt2 hi_src trim2 1k" in chopped


@pytest.mark.parametrize("misbehaving, reason", [
    ({"no_output": "chopped_code5"}, "ngspice failed on chopped_code5.sp, see chopped_code5.log"),
    ({"chopped_rows": "0"}, "chopped.txt: empty file"),
    ({"chopped_rows": "1"}, "chopped.txt: 1 point(s), too few"),
    ({"chopped_rows": "400"}, "a span of 2e-06 s does not fit in a record of 1.945e-06 s"),
    ({"garble": "chopped_code5"}, "chopped.txt:1231: cannot parse"),
    ({"no_op": every_attempt("phase_code5_high")},
     "phase_code5_high.sp found no operating point with any solver setting, see phase_code5_high.log"),
    ({"no_op": every_attempt("chopped_code5")},
     "chopped_code5.sp found no operating point with any solver setting, see chopped_code5.log"),
    ({"silent": "phase_code5_high"}, "phase_code5_high: expected 1 values of the feed scale, found 0"),
    ({"temp": "chopped_code5"}, "chopped_code5.sp ran at ['-30.000000'] C, not -40 C"),
], ids=["no_chopped_file", "empty_chopped_file", "one_row", "short_record", "garbled_chopped_file",
        "no_phase_operating_point", "no_chopped_operating_point", "no_phase_scale", "chopped_temperature"])
def test_bad_chopper_runs_fail(tmp_path, misbehaving, reason):
    result, figures = run_tuneloop(tmp_path, **misbehaving)
    assert result.returncode != 0
    assert result.stderr.startswith("tuneloop: ")
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr
    assert list(figures) == figure_names(LABELS)[:-2]


def test_no_phase_operating_point_stops_before_the_chopped_run(tmp_path):
    result, _ = run_tuneloop(tmp_path, no_op=every_attempt("phase_code5_high"))
    assert result.returncode != 0
    assert journal(tmp_path)[-3:] == ["phase_code5_high_settle", "phase_code5_high_settled",
                                     "phase_code5_high_settled_klu"]
    assert not (tmp_path / "run" / "chopped_code5.sp").exists()


# runs that must fail

@pytest.mark.parametrize("misbehaving, reason", [
    ({"garble": "loop_code4_fc"}, "loop_code4_fc_v.txt:141: cannot parse"),
    ({"garble": "search_code2"}, "search_code2.txt:166: cannot parse"),
    ({"no_output": "loop_code4_nofc"}, "ngspice failed on loop_code4_nofc.sp"),
    ({"silent": "loop_code4_fc"}, "loop_code4_fc: expected 1 values of the feed scale, found 0"),
    ({"twice": "loop_code5_nofc"}, "loop_code5_nofc: expected 1 values of the feed scale, found 2"),
    ({"silent": "range_code5_low"}, "range_code5_low: expected 1 values of the feed scale, found 0"),
    ({"twice": "range_code5_high"}, "range_code5_high: expected 1 values of the feed scale, found 2"),
    ({"temp": "range_code5_high"}, "range_code5_high.sp ran at ['-30.000000'] C, not -40 C"),
    ({"temp": "loop_code5_nofc"}, "loop_code5_nofc.sp ran at ['-30.000000'] C, not -40 C"),
    ({"loop_nofc": "1e9,1e3,1e12"}, "loop_code5_nofc: |T| never falls to 1"),
    ({"loop_code4_fc": "1e9,1e3,1e12"}, "loop_code4_fc: |T| never falls to 1"),
], ids=["garbled_loop", "garbled_search", "no_loop_file", "no_scale", "two_scales", "no_range_scale",
        "two_range_scales", "range_temperature", "loop_temperature", "gain_above_1_to_1ghz",
        "nominal_gain_above_1_to_1ghz"])
def test_bad_runs_fail(tmp_path, misbehaving, reason):
    result, figures = run_tuneloop(tmp_path, **misbehaving)
    assert result.returncode != 0
    assert result.stderr.startswith("tuneloop: ")
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr
    assert "range_left_pct" not in figures


def test_missing_ngspice_fails(tmp_path):
    result, figures = run_tuneloop(tmp_path, with_ngspice=False)
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.startswith("tuneloop: ")


# operating point retries and the settled rerun

def test_failed_operating_point_is_run_again_with_the_sparse_solver(tmp_path):
    result, figures = run_tuneloop(tmp_path, no_op="loop_code4_nofc,range_code5_low")
    assert result.returncode == 0, result.stderr
    assert list(figures) == figure_names(LABELS)
    assert_loop(figures, "code4_nofc", SLOW)
    assert figures["x_min"] == [pytest.approx(-0.47)]
    run = tmp_path / "run"
    for name in ("loop_code4_nofc", "range_code5_low"):
        lines = (run / f"{name}_sparse.sp").read_text().splitlines()
        assert lines[1].startswith(".include ") and lines[2] == trim.SPARSE
    assert not (run / "loop_code4_fc_sparse.sp").exists()
    assert not (run / "range_code5_high_sparse.sp").exists()


def assert_every_figure(result, figures):
    """A run that passed with the stand-in's figures at the trimmed code and at code 4."""
    assert result.returncode == 0, result.stderr
    assert list(figures) == figure_names(LABELS)
    assert_loop(figures, "code4_fc", FAST)
    assert_range(figures, TRIMMED)
    assert_chopper(figures, TRIMMED)


@pytest.mark.parametrize("deck", ["loop_code4_fc", "range_code5_high", "phase_code5_high", "chopped_code5"])
def test_settled_rerun_rescues_a_deck(tmp_path, deck):
    assert_every_figure(*run_tuneloop(tmp_path, needs_nodeset=deck))
    assert check_settled(tmp_path / "run", deck) == [trim.SPARSE]
    ran = journal(tmp_path)
    start = ran.index(deck)
    assert ran[start:start + 6] == [deck] + retries(deck) + [f"{deck}_settle", f"{deck}_settled"]


def test_later_decks_start_from_node_sets_and_the_chopped_run_from_zero(tmp_path):
    first = "loop_code5_nofc"
    assert_every_figure(*run_tuneloop(tmp_path, needs_nodeset=first))
    later = loop_decks(LABELS[1:]) + range_decks(TRIMMED) + [f"phase_code{TRIMMED}_high"]
    assert journal(tmp_path) == SEARCH + [first] + retries(first) + [f"{first}_settle", f"{first}_settled"] + [
        name for deck in later for name in (f"{deck}_settle", f"{deck}_settled")] + [f"chopped_code{TRIMMED}"]
    chopped = (tmp_path / "run" / f"chopped_code{TRIMMED}.sp").read_text()
    assert ".nodeset" not in chopped and trim.SPARSE not in chopped


@pytest.mark.parametrize("fault, reason", [
    ("header_only", "loop_code5_fc_settle.txt has no header or no rows"),
    ("short_row", "loop_code5_fc_settle.txt: 7 values for 8 names on line 22"),
], ids=["header_only", "short_row"])
def test_bad_settle_file_fails(tmp_path, fault, reason):
    result, figures = run_tuneloop(tmp_path, needs_nodeset="loop_code5_fc", settle_fault=fault)
    assert result.returncode != 0
    assert result.stderr == f"tuneloop: {reason}\n"
    assert "pm_code5_fc_deg" not in figures and "x_code5_fc" not in figures


@pytest.mark.parametrize("deck, printed", [("loop_code4_fc", {"pm_code5_fc_deg", "pm_code4_nofc_deg"}),
                                           ("range_code5_low", {"pm_deg", "code"})])
def test_no_operating_point_with_any_setting_fails_at_once(tmp_path, deck, printed):
    result, figures = run_tuneloop(tmp_path, no_op=every_attempt(deck))
    assert result.returncode != 0
    assert result.stderr == (f"tuneloop: {deck}.sp found no operating point with any solver setting, "
                             f"see {deck}.log and the logs of its retries\n")
    assert printed <= set(figures)
    assert "range_left_pct" not in figures and "x_min" not in figures
    assert journal(tmp_path)[-3:] == [f"{deck}_settle", f"{deck}_settled", f"{deck}_settled_klu"]
    if deck.startswith("loop"):
        assert "pm_code4_fc_deg" not in figures and "pm_deg" not in figures
        assert not list((tmp_path / "run").glob("range_code*.sp"))
    else:
        assert not (tmp_path / "run" / "range_code5_high.sp").exists()


@pytest.mark.parametrize("misbehaving", [{"fallback": every_attempt("loop_code4_nofc")},
                                         {"no_op": "loop_code4_nofc",
                                          "fallback": retries_only("loop_code4_nofc")},
                                         {"no_op": ",".join(["loop_code4_nofc"] + retries("loop_code4_nofc")),
                                          "fallback": "loop_code4_nofc_settled,loop_code4_nofc_settled_klu"}],
                         ids=["fallback_every_time", "no_op_then_fallback", "settled_through_fallback"])
def test_transient_fallback_with_every_setting_fails_at_the_end(tmp_path, misbehaving):
    result, figures = run_tuneloop(tmp_path, **misbehaving)
    assert result.returncode != 0
    assert list(figures) == figure_names(LABELS)
    assert result.stderr.startswith("tuneloop: 1 run(s) reached their operating point only through "
                                    "ngspice's transient fallback")
    assert result.stderr.rstrip().endswith(": loop_code4_nofc.sp")
    assert "loop_code4_nofc_settled" in journal(tmp_path)


def test_fallbacks_of_several_decks_are_named_together(tmp_path):
    decks = ["search_code6", "loop_code4_fc", "range_code5_high", "phase_code5_high", "chopped_code5"]
    result, figures = run_tuneloop(tmp_path, fallback=",".join(every_attempt(deck) for deck in decks))
    assert result.returncode != 0
    assert list(figures) == figure_names(LABELS)
    assert result.stderr.rstrip().endswith(": " + ", ".join(f"{deck}.sp" for deck in decks))


def test_fallback_with_klu_alone_passes(tmp_path):
    result, figures = run_tuneloop(tmp_path, fallback="loop_code4_fc,range_code5_high")
    assert result.returncode == 0, result.stderr
    assert figures["pm_code4_fc_deg"] == [pytest.approx(margin(*FAST), abs=0.05)]
    assert figures["x_max"] == [pytest.approx(0.57)]
    assert not (tmp_path / "run" / "loop_code4_fc_settle.sp").exists()
