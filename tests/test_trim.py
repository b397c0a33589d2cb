"""Tests of benches/trim.py: the code choice, and the command with a stand-in ngspice."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import trim  # noqa: E402


def test_closest_code_wins():
    cutoffs = {code: 1.6 + 0.12 * code for code in range(8)}
    assert trim.choose(cutoffs) == 4  # 2.08 MHz is 0.05 off, 1.96 MHz is 0.07 off


def test_choice_follows_the_values_not_the_order():
    rising = {code: 1.6 + 0.12 * code for code in range(8)}
    falling = {code: 2.44 - 0.12 * code for code in range(8)}
    assert trim.choose(rising) == 4
    assert trim.choose(falling) == 3


def test_a_tie_takes_the_lower_code():
    assert trim.choose({5: 2.08, 2: 1.98}) == 2
    assert trim.choose({2: 1.98, 5: 2.08}) == 2


def test_bits_of_a_code():
    assert trim.bits(4) == ["lo", "lo", "hi"]
    assert trim.bits(1) == ["hi", "lo", "lo"]


def test_no_cutoffs_fails():
    with pytest.raises(ValueError):
        trim.choose({})


# the command, with a stand-in ngspice

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import fake_ngspice  # noqa: E402
from command_line import command_bench, run_script  # noqa: E402

TRIM = Path(trim.__file__)
CORNER = {"temp": -40.0, "vdd": 1.62}


def run_trim(tmp_path, with_ngspice=True, **misbehaving):
    header = f".temp {CORNER['temp']:g}\n.param vdd={CORNER['vdd']:g}\n.param vccd=1.6\n"
    tools, signoff = command_bench(tmp_path, CASES / "fake_ngspice.py", header, with_ngspice)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_TEMP=f"{CORNER['temp']:g}",
                       **signoff)
    if not with_ngspice:
        environment["PATH"] = str(tools)
    for name, decks in misbehaving.items():
        environment[f"FAKE_NGSPICE_{name.upper()}"] = decks
    return run_script(TRIM, cwd=TRIM.parents[1], env=environment, timeout=120)


def test_search_at_27c_and_1v8_then_the_corner(tmp_path):
    result, figures = run_trim(tmp_path)
    assert result.returncode == 0, result.stderr

    side = trim.LOADS_UM["0p5"]
    search = {code: fake_ngspice.cutoff_mhz(code, 27, 1.8, side) for code in range(8)}
    code = trim.choose(search)
    assert figures["code"] == [code]
    for each, f3db in search.items():
        assert figures[f"f3db_27c_code{each}_mhz"] == [pytest.approx(f3db, rel=1e-3)]
        assert figures[f"q_27c_code{each}"] == [pytest.approx(0.7071, abs=0.005)]

    corner = {load: fake_ngspice.cutoff_mhz(code, CORNER["temp"], CORNER["vdd"], side_um)
              for load, side_um in trim.LOADS_UM.items()}
    assert figures["f3db_mhz"] == [pytest.approx(corner["0p5"], rel=1e-3),
                                   pytest.approx(corner["0p4"], rel=1e-3)]
    for load, f3db in corner.items():
        assert figures[f"f3db_load{load}_mhz"] == [pytest.approx(f3db, rel=1e-3)]
    untrimmed = fake_ngspice.cutoff_mhz(trim.NOMINAL_CODE, CORNER["temp"], CORNER["vdd"], side)
    assert figures["f3db_untrimmed_mhz"] == [pytest.approx(untrimmed, rel=1e-3)]


@pytest.mark.parametrize("decks", ["search_code3", "corner_load0p4", "corner_untrimmed",
                                   "search_code0,corner_load0p5"])
def test_transient_fallback_fails(tmp_path, decks):
    result, _ = run_trim(tmp_path, fallback=decks)
    assert result.returncode != 0
    names = ", ".join(f"{deck}.sp" for deck in decks.split(","))
    assert result.stderr.startswith(f"trim: {len(decks.split(','))} run(s) reached their "
                                    "operating point only through ngspice's transient fallback")
    assert result.stderr.rstrip().endswith(names)


@pytest.mark.parametrize("misbehaving", [{"garble": "search_code5"},
                                         {"no_output": "corner_load0p5"},
                                         {"temp": "search_code0"},
                                         {"temp": "corner_untrimmed"}])
def test_bad_runs_fail(tmp_path, misbehaving):
    result, _ = run_trim(tmp_path, **misbehaving)
    assert result.returncode != 0
    assert result.stderr.startswith("trim: ")


def test_missing_ngspice_fails(tmp_path):
    result, figures = run_trim(tmp_path, with_ngspice=False)
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.startswith("trim: ")
