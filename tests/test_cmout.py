"""Tests of benches/cmout.py at its command line, with a stand-in ngspice."""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import fake_ngspice  # noqa: E402
import fake_tune_ngspice as fake  # noqa: E402
import trim  # noqa: E402
from command_line import command_bench, journal, run_script  # noqa: E402

# STILLWAKE_BENCHES runs these tests against another copy of the bench scripts
BENCHES = Path(os.environ.get("STILLWAKE_BENCHES", ROOT / "benches"))
CMOUT = BENCHES / "cmout.py"
CORNER_TEMP = 125.0
SIDE = trim.LOADS_UM["0p5"]
FIGURES = ("x_cm_mv", "y_cm_mv", "vcm_err_mv")


def every_attempt(deck):
    """A deck, each of its retries and its settled rerun, by file stem."""
    return ",".join([deck] + [f"{deck}_{suffix}" for suffix, _ in trim.RETRIES] + [f"{deck}_settled", f"{deck}_settled_klu"])


def run_cmout(tmp_path, with_ngspice=True, **misbehaving):
    header = f".temp {CORNER_TEMP:g}\n.param vdd=1.98\n.param vccd=1.95\n"
    tools, signoff = command_bench(tmp_path, CASES / "fake_tune_ngspice.py", header, with_ngspice)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_TEMP=f"{CORNER_TEMP:g}",
                       FAKE_NGSPICE_JOURNAL=str(tmp_path / "journal.txt"), **signoff)
    if not with_ngspice:
        environment["PATH"] = str(tools)
    for name, value in misbehaving.items():
        environment[f"FAKE_NGSPICE_{name.upper()}"] = value
    return run_script(CMOUT, cwd=ROOT, env=environment, timeout=60)


def chosen_code(scale=1.0):
    return trim.choose({code: fake_ngspice.cutoff_mhz(code, 27, 1.8, SIDE) * scale for code in range(8)})


def logged(tmp_path, name, deck="cmout"):
    found = re.findall(rf"(?m)^{name} = (\S+)$", (tmp_path / "run" / f"{deck}.log").read_text())
    assert len(found) == 1
    return found[0]


# known figures

@pytest.mark.parametrize("scale, code", [("1", 5), ("1.07", 4), ("0.9", 7)])
def test_common_modes_at_the_chosen_code(tmp_path, scale, code):
    result, figures = run_cmout(tmp_path, cutoff_scale=scale)
    assert result.returncode == 0, result.stderr
    assert chosen_code(float(scale)) == code
    expected = fake.common_modes(code)
    assert figures == {"code": [code], **{name: [pytest.approx(expected[name], rel=1e-6)] for name in FIGURES}}
    deck = (tmp_path / "run" / "cmout.sp").read_text()
    assert re.findall(r"(?m)^\.param code = .*$", deck) == [f".param code = {code}"]
    assert journal(tmp_path) == [f"search_code{code}" for code in range(8)] + ["cmout"]


def test_deck_is_the_cmout_bench_with_the_corner_and_the_resolved_sequencer(tmp_path):
    result, _ = run_cmout(tmp_path)
    assert result.returncode == 0, result.stderr
    run = tmp_path / "run"
    lines = (run / "cmout.sp").read_text().split("\n")
    source = (BENCHES / "cmout.sp").read_text().split("\n")
    body = []
    for line in source[1:]:
        if line == ".include $ROOT/netlist/stillwake_seq.spice":
            body.append(".include stillwake_seq.spice")
        elif line == ".param code = 4":
            body.append(".param code = 5")
        else:
            body.append(line.replace("$ROOT", str(BENCHES.parent)))
    assert lines == [source[0], f".include {tmp_path / 'header.spice'}",
                     f".include {tmp_path / 'cells.spice'}"] + body
    assert lines[0].startswith("stillwake cmout")
    assert not any("$ROOT" in line for line in lines)
    sequencer = (BENCHES.parent / "netlist" / "stillwake_seq.spice").read_text()
    assert "$ROOT" in sequencer
    assert (run / "stillwake_seq.spice").read_text() == sequencer.replace("$ROOT", str(BENCHES.parent))


@pytest.mark.parametrize("printed", [
    {"x_cm_mv": "1.234567891e+00", "y_cm_mv": "-9.876543210e-01", "vcm_err_mv": "1.234567891e+00"},
    {"x_cm_mv": "-2.500000400e+01", "y_cm_mv": "3.999999999e+00", "vcm_err_mv": "2.500000400e+01"},
    {"x_cm_mv": "7.000000000e-04", "y_cm_mv": "0.000000000e+00", "vcm_err_mv": "7.000000000e-04"},
], ids=["plain", "rounded", "small"])
def test_figures_are_printed_as_the_log_holds_them(tmp_path, printed):
    result, _ = run_cmout(tmp_path, **printed)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 5"
    assert lines[1:] == [f"{name} = {float(logged(tmp_path, name)):.6g}" for name in FIGURES]
    assert [logged(tmp_path, name) for name in FIGURES] == list(printed.values())


# The deck takes the absolute value itself, so a negative error can only come from ngspice, and
# the script reports it unaltered for the limit to catch.
def test_negative_vcm_error_is_passed_on(tmp_path):
    result, figures = run_cmout(tmp_path, vcm_err_mv="-3.141592654e+00")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "vcm_err_mv = -3.14159"
    assert figures["vcm_err_mv"] == [-3.14159]
    assert figures["x_cm_mv"] == [pytest.approx(fake.common_modes(5)["x_cm_mv"], rel=1e-6)]


# bad runs

@pytest.mark.parametrize("misbehaving, reason", [
    ({"unprinted": "x_cm_mv"}, "0 values of x_cm_mv in the log, expected one"),
    ({"unprinted": "vcm_err_mv"}, "0 values of vcm_err_mv in the log, expected one"),
    ({"reprinted": "y_cm_mv"}, "2 values of y_cm_mv in the log, expected one"),
    ({"reprinted": "vcm_err_mv"}, "2 values of vcm_err_mv in the log, expected one"),
    ({"x_cm_mv": "-4.2,5e+00"}, "-4.2,5e+00"),
    ({"vcm_err_mv": "1.2e+0O"}, "1.2e+0O"),
    ({"vcm_err_mv": "nan"}, "vcm_err_mv is nan, not a number"),
    ({"no_op": every_attempt("cmout")}, "cmout.sp found no operating point with any solver setting"),
    ({"ready_us": "3.6"}, "ngspice failed on cmout.sp"),
    ({"temp": "cmout"}, "cmout.sp ran at ['135.000000'] C, not 125 C"),
    ({"garble": "search_code6"}, "search_code6.txt"),
], ids=["no_x", "no_error", "two_y", "two_errors", "comma", "letter", "nan", "no_operating_point",
        "late_ready", "temperature", "garbled_search"])
def test_bad_runs_fail(tmp_path, misbehaving, reason):
    result, figures = run_cmout(tmp_path, **misbehaving)
    assert result.returncode != 0
    assert result.stderr.startswith("cmout: ")
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr
    assert "vcm_err_mv" not in figures


def test_missing_ngspice_fails(tmp_path):
    result, figures = run_cmout(tmp_path, with_ngspice=False)
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.startswith("cmout: ")


def test_failed_operating_point_is_run_again_with_the_sparse_solver(tmp_path):
    result, figures = run_cmout(tmp_path, no_op="cmout", y_cm_mv="6.5e+00")
    assert result.returncode == 0, result.stderr
    assert figures["y_cm_mv"] == [6.5]
    assert (tmp_path / "run" / "cmout_sparse.sp").read_text().splitlines()[2] == trim.SPARSE
    assert journal(tmp_path)[8:] == ["cmout", "cmout_sparse"]


def test_search_fallback_fails_before_the_cmout_deck(tmp_path):
    result, figures = run_cmout(tmp_path, fallback=every_attempt("search_code1"))
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.rstrip().endswith(": search_code1.sp")
    assert figures == {}
    assert not (tmp_path / "run" / "cmout.sp").exists()


def test_cmout_fallback_fails_before_its_figures(tmp_path):
    result, figures = run_cmout(tmp_path, fallback=every_attempt("cmout"))
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.rstrip().endswith(": cmout.sp")
    assert figures == {"code": [5]}
