"""Tests of benches/function.py at its command line, with a stand-in ngspice."""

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
from command_line import check_settled, command_bench, journal, run_script  # noqa: E402

# STILLWAKE_BENCHES runs these tests against another copy of the bench scripts
FUNCTION = Path(os.environ.get("STILLWAKE_BENCHES", ROOT / "benches")) / "function.py"
CORNER_TEMP = 125.0
SIDE = trim.LOADS_UM["0p5"]


def retries(deck):
    return [f"{deck}_{suffix}" for suffix, _ in trim.RETRIES]


def every_attempt(deck):
    """A deck, each of its retries and its settled rerun, by file stem."""
    return ",".join([deck] + retries(deck) + [f"{deck}_settled", f"{deck}_settled_klu"])


def run_function(tmp_path, with_ngspice=True, **misbehaving):
    header = f".temp {CORNER_TEMP:g}\n.param vdd=1.98\n.param vccd=1.95\n"
    tools, signoff = command_bench(tmp_path, CASES / "fake_tune_ngspice.py", header, with_ngspice)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_TEMP=f"{CORNER_TEMP:g}",
                       FAKE_NGSPICE_JOURNAL=str(tmp_path / "journal.txt"), **signoff)
    if not with_ngspice:
        environment["PATH"] = str(tools)
    for name, value in misbehaving.items():
        environment[f"FAKE_NGSPICE_{name.upper()}"] = value
    return run_script(FUNCTION, cwd=ROOT, env=environment, timeout=60)


def chosen_code(scale=1.0):
    return trim.choose({code: fake_ngspice.cutoff_mhz(code, 27, 1.8, SIDE) * scale for code in range(8)})


@pytest.mark.parametrize("scale, code", [("1", 5), ("1.07", 4), ("0.9", 7)])
def test_tones_through_the_chosen_code(tmp_path, scale, code):
    result, figures = run_function(tmp_path, cutoff_scale=scale)
    assert result.returncode == 0, result.stderr
    assert chosen_code(float(scale)) == code
    assert figures == {"code": [code], "ready_us": [pytest.approx(1.5 + 0.05 * code, abs=1e-6)],
                       "pass_gain_db": [pytest.approx(fake.PASS_DB, abs=0.002)],
                       "alias_atten_db": [pytest.approx(-fake.ALIAS_DB, abs=0.005)]}


def test_deck_with_the_code_and_the_resolved_sequencer(tmp_path):
    result, _ = run_function(tmp_path)
    assert result.returncode == 0, result.stderr
    run = tmp_path / "run"
    lines = (run / "function.sp").read_text().splitlines()
    source = (ROOT / "benches" / "function.sp").read_text().splitlines()
    assert lines[0] == source[0]
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert re.findall(r"(?m)^\.param code = .*$", "\n".join(lines)) == [".param code = 5"]
    assert ".include stillwake_seq.spice" in lines
    assert not any("$ROOT" in line for line in lines)
    assert "$ROOT" not in (run / "stillwake_seq.spice").read_text()
    assert journal(tmp_path) == [f"search_code{code}" for code in range(8)] + ["function"]


def test_ready_time_is_passed_on(tmp_path):
    result, figures = run_function(tmp_path, ready_us="2.875")
    assert result.returncode == 0, result.stderr
    assert figures["ready_us"] == [pytest.approx(2.875)]


@pytest.mark.parametrize("misbehaving, reason", [
    ({"garble": "function"}, "function_out.txt"),
    ({"garble": "search_code6"}, "search_code6.txt"),
    ({"no_output": "function"}, "ngspice failed on function.sp"),
    ({"silent": "function"}, "no single READY time"),
    ({"twice": "function"}, "no single READY time"),
    ({"ready_us": "3.2"}, "ngspice failed on function.sp"),
    ({"temp": "function"}, "function.sp ran at ['135.000000'] C, not 125 C"),
    ({"no_op": every_attempt("function")}, "function.sp found no operating point with any solver setting"),
], ids=["garbled_output", "garbled_search", "no_output", "no_ready", "two_ready", "late_ready",
        "temperature", "no_operating_point"])
def test_bad_runs_fail(tmp_path, misbehaving, reason):
    result, figures = run_function(tmp_path, **misbehaving)
    assert result.returncode != 0
    assert result.stderr.startswith("function: ")
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr
    assert "pass_gain_db" not in figures


def test_missing_ngspice_fails(tmp_path):
    result, figures = run_function(tmp_path, with_ngspice=False)
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.startswith("function: ")


def test_failed_operating_point_is_run_again_with_the_sparse_solver(tmp_path):
    result, figures = run_function(tmp_path, no_op="function")
    assert result.returncode == 0, result.stderr
    assert figures["alias_atten_db"] == [pytest.approx(-fake.ALIAS_DB, abs=0.05)]
    assert (tmp_path / "run" / "function_sparse.sp").read_text().splitlines()[2] == trim.SPARSE


def test_settled_rerun_rescues_the_function_deck(tmp_path):
    result, figures = run_function(tmp_path, needs_nodeset="function")
    assert result.returncode == 0, result.stderr
    assert figures["pass_gain_db"] == [pytest.approx(fake.PASS_DB, abs=0.002)]
    assert figures["alias_atten_db"] == [pytest.approx(-fake.ALIAS_DB, abs=0.005)]
    assert check_settled(tmp_path / "run", "function") == [trim.SPARSE]
    assert journal(tmp_path)[8:] == ["function"] + retries("function") + [
        "function_settle", "function_settled"]


def test_search_fallback_fails_before_the_function_deck(tmp_path):
    result, figures = run_function(tmp_path, fallback=every_attempt("search_code1"))
    assert result.returncode != 0
    assert result.stderr.rstrip().endswith(": search_code1.sp")
    assert figures == {}
    assert not (tmp_path / "run" / "function.sp").exists()


def test_function_fallback_fails_after_its_figures(tmp_path):
    result, figures = run_function(tmp_path, fallback=every_attempt("function"))
    assert result.returncode != 0
    assert result.stderr.rstrip().endswith(": function.sp")
    assert figures["pass_gain_db"] == [pytest.approx(fake.PASS_DB, abs=0.01)]
