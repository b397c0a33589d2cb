"""Tests of benches/trim.py: the code choice, and the command with a stand-in ngspice."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# STILLWAKE_BENCHES runs these tests against another copy of the bench scripts
BENCHES = Path(os.environ.get("STILLWAKE_BENCHES", ROOT / "benches"))
sys.path.insert(0, str(BENCHES))

import trim  # noqa: E402


def retries(deck):
    return [f"{deck}_{suffix}" for suffix, _ in trim.RETRIES]


def every_attempt(deck):
    """A deck, each of its retries and its settled rerun, by file stem."""
    return ",".join([deck] + retries_only(deck).split(","))


def retries_only(deck):
    return ",".join(retries(deck) + [f"{deck}_settled", f"{deck}_settled_klu"])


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
from command_line import check_settled, command_bench, journal, run_script  # noqa: E402

TRIM = BENCHES / "trim.py"
SEARCH = [f"search_code{code}" for code in range(8)]
CORNER = {"temp": -40.0, "vdd": 1.62}


def run_trim(tmp_path, with_ngspice=True, **misbehaving):
    header = f".temp {CORNER['temp']:g}\n.param vdd={CORNER['vdd']:g}\n.param vccd=1.6\n"
    tools, signoff = command_bench(tmp_path, CASES / "fake_ngspice.py", header, with_ngspice)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_TEMP=f"{CORNER['temp']:g}",
                       FAKE_NGSPICE_JOURNAL=str(tmp_path / "journal.txt"), **signoff)
    if not with_ngspice:
        environment["PATH"] = str(tools)
    for name, decks in misbehaving.items():
        environment[f"FAKE_NGSPICE_{name.upper()}"] = decks
    return run_script(TRIM, cwd=ROOT, env=environment, timeout=120)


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
    assert journal(tmp_path) == SEARCH + ["corner_load0p5", "corner_load0p4", "corner_untrimmed"]


@pytest.mark.parametrize("decks", ["search_code3", "corner_load0p4", "corner_untrimmed",
                                   "search_code0,corner_load0p5"])
def test_transient_fallback_with_every_setting_fails(tmp_path, decks):
    both = ",".join(every_attempt(deck) for deck in decks.split(","))
    result, _ = run_trim(tmp_path, fallback=both)
    assert result.returncode != 0
    names = ", ".join(f"{deck}.sp" for deck in decks.split(","))
    assert result.stderr.startswith(f"trim: {len(decks.split(','))} run(s) reached their "
                                    "operating point only through ngspice's transient fallback")
    assert result.stderr.rstrip().endswith(names)
    for deck in decks.split(","):
        assert f"{deck}_settle" in journal(tmp_path)


def test_fallback_with_klu_alone_is_run_again_with_the_sparse_solver(tmp_path):
    result, figures = run_trim(tmp_path, fallback="search_code3,corner_load0p4")
    assert result.returncode == 0, result.stderr
    retried = (tmp_path / "run" / "search_code3_sparse.sp").read_text()
    assert retried.splitlines()[2] == trim.SPARSE
    assert not (tmp_path / "run" / "search_code2_sparse.sp").exists()
    assert len(figures["f3db_load0p4_mhz"]) == 1


def test_sparse_solver_follows_the_header():
    text = "title\n.include /h/header.spice\n.include net.spice\nv1 a 0 1\n"
    assert trim.with_sparse_solver(text).splitlines() == [
        "title", ".include /h/header.spice", trim.SPARSE, ".include net.spice", "v1 a 0 1"]
    with pytest.raises(trim.SimulationError):
        trim.with_sparse_solver("title\nv1 a 0 1\n")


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


# direct operating point not found, with the transient fallback off

def test_failed_operating_point_with_klu_alone_is_run_again(tmp_path):
    result, figures = run_trim(tmp_path, no_op="search_code3,corner_load0p4")
    assert result.returncode == 0, result.stderr
    searched = fake_ngspice.cutoff_mhz(3, 27, 1.8, trim.LOADS_UM["0p5"])
    assert figures["f3db_27c_code3_mhz"] == [pytest.approx(searched, rel=1e-3)]
    code = int(figures["code"][0])
    assert figures["f3db_load0p4_mhz"] == [pytest.approx(
        fake_ngspice.cutoff_mhz(code, CORNER["temp"], CORNER["vdd"], trim.LOADS_UM["0p4"]), rel=1e-3)]
    for deck in ("search_code3", "corner_load0p4"):
        assert (tmp_path / "run" / f"{deck}_sparse.sp").read_text().splitlines()[2] == trim.SPARSE
    assert not (tmp_path / "run" / "corner_load0p5_sparse.sp").exists()


@pytest.mark.parametrize("deck, last, never", [("search_code3", "f3db_27c_code2_mhz", "search_code4"),
                                               ("corner_load0p4", "f3db_load0p5_mhz", "corner_untrimmed")])
def test_no_operating_point_with_any_setting_fails_at_once(tmp_path, deck, last, never):
    result, figures = run_trim(tmp_path, no_op=every_attempt(deck))
    assert result.returncode != 0
    assert result.stderr == (f"trim: {deck}.sp found no operating point with any solver setting, "
                             f"see {deck}.log and the logs of its retries\n")
    assert last in figures
    assert not (tmp_path / "run" / f"{never}.sp").exists()
    assert journal(tmp_path)[-3:] == [f"{deck}_settle", f"{deck}_settled", f"{deck}_settled_klu"]


def test_no_operating_point_then_the_fallback_fails_at_the_end(tmp_path):
    result, figures = run_trim(tmp_path, no_op="search_code3", fallback=retries_only("search_code3"))
    assert result.returncode != 0
    assert "f3db_untrimmed_mhz" in figures
    assert result.stderr.startswith("trim: 1 run(s) reached their operating point only through")
    assert result.stderr.rstrip().endswith(": search_code3.sp")


# the settle deck and the settled rerun

@pytest.mark.parametrize("deck, figure", [("search_code3", "f3db_27c_code3_mhz"),
                                          ("corner_load0p4", "f3db_load0p4_mhz")])
def test_settled_rerun_rescues_a_deck(tmp_path, deck, figure):
    result, figures = run_trim(tmp_path, needs_nodeset=deck)
    assert result.returncode == 0, result.stderr
    code = int(figures["code"][0])
    expected = {"f3db_27c_code3_mhz": fake_ngspice.cutoff_mhz(3, 27, 1.8, trim.LOADS_UM["0p5"]),
                "f3db_load0p4_mhz": fake_ngspice.cutoff_mhz(code, CORNER["temp"], CORNER["vdd"],
                                                           trim.LOADS_UM["0p4"])}
    assert figures[figure] == [pytest.approx(expected[figure], rel=1e-3)]
    assert check_settled(tmp_path / "run", deck) == [trim.SPARSE]

    # the decks after it start from their own node sets, and run no direct path
    ran = journal(tmp_path)
    start = ran.index(deck)
    order = SEARCH + ["corner_load0p5", "corner_load0p4", "corner_untrimmed"]
    later = order[order.index(deck) + 1:]
    assert ran[:start] == order[:order.index(deck)]
    assert ran[start:] == [deck] + retries(deck) + [f"{deck}_settle", f"{deck}_settled"] + [
        name for each in later for name in (f"{each}_settle", f"{each}_settled")]
    for each in later:
        assert not (tmp_path / "run" / f"{each}.sp").exists()
        settled = (tmp_path / "run" / f"{each}_settled.sp").read_text().split("\n")
        assert trim.SPARSE in settled and any(line.startswith(".nodeset v(") for line in settled)


def test_retries_in_their_order_then_the_settle_deck(tmp_path):
    result, figures = run_trim(tmp_path, no_op=",".join(["search_code6"] + retries("search_code6")))
    assert result.returncode == 0, result.stderr
    assert figures["f3db_27c_code6_mhz"] == [pytest.approx(
        fake_ngspice.cutoff_mhz(6, 27, 1.8, trim.LOADS_UM["0p5"]), rel=1e-3)]
    ran = journal(tmp_path)
    start = ran.index("search_code6")
    assert ran[start:start + 8] == ["search_code6"] + retries("search_code6") + [
        "search_code6_settle", "search_code6_settled", "search_code7_settle", "search_code7_settled"]

    run = tmp_path / "run"
    deck = (run / "search_code6.sp").read_text().split("\n")
    for (suffix, option), name in zip(trim.RETRIES, retries("search_code6")):
        assert (run / f"{name}.sp").read_text().split("\n") == deck[:2] + [option] + deck[2:]
    assert check_settled(run, "search_code6") == [trim.SPARSE]


def test_the_first_retry_that_works_ends_the_search(tmp_path):
    first, second, *later = retries("search_code2")
    result, _ = run_trim(tmp_path, no_op=f"search_code2,{first}")
    assert result.returncode == 0, result.stderr
    assert journal(tmp_path)[2:6] == ["search_code2", first, second, "search_code3"]
    run = tmp_path / "run"
    for name in later + ["search_code2_settle", "search_code2_settled"]:
        assert not (run / f"{name}.sp").exists()


@pytest.mark.parametrize("fault, reason", [
    pytest.param("empty", "search_code3_settle.txt has no header or no rows", id="empty"),
    pytest.param("no_header", "search_code3_settle.txt has no header or no rows", id="no_header"),
    pytest.param("header_only", "search_code3_settle.txt has no header or no rows", id="header_only"),
    pytest.param("short_row", "search_code3_settle.txt: 7 values for 8 names", id="short_row"),
    pytest.param("long_row", "search_code3_settle.txt: 9 values for 8 names", id="long_row"),
    pytest.param("word", "search_code3_settle.txt line", id="word"),
    pytest.param("ragged_middle", "search_code3_settle.txt", id="ragged_middle"),
])
def test_bad_settle_file_fails(tmp_path, fault, reason):
    result, figures = run_trim(tmp_path, no_op=every_attempt("search_code3"), settle_fault=fault)
    assert result.returncode != 0
    assert result.stderr.startswith("trim: ")
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr
    assert "f3db_27c_code3_mhz" not in figures
    assert not (tmp_path / "run" / "search_code3_settled.sp").exists()


def test_word_in_the_settle_file_stops_the_command(tmp_path):
    result, figures = run_trim(tmp_path, no_op=every_attempt("search_code3"), settle_fault="word")
    assert result.returncode != 0
    assert "f3db_27c_code3_mhz" not in figures
    assert not (tmp_path / "run" / "search_code3_settled.sp").exists()


@pytest.mark.parametrize("misbehaving, reason", [
    ({"no_output": "corner_untrimmed_settle"},
     "ngspice failed on corner_untrimmed_settle.sp, see corner_untrimmed_settle.log"),
    ({"temp": "corner_untrimmed_settle"}, "corner_untrimmed_settle.sp ran at ['-30.000000'] C, not -40 C"),
], ids=["no_settle_file", "settle_temperature"])
def test_bad_settle_run_fails(tmp_path, misbehaving, reason):
    result, figures = run_trim(tmp_path, no_op=every_attempt("corner_untrimmed"), **misbehaving)
    assert result.returncode != 0
    assert result.stderr == f"trim: {reason}\n"
    assert "f3db_load0p4_mhz" in figures and "f3db_untrimmed_mhz" not in figures


def test_settled_rerun_through_the_fallback_fails_at_the_end(tmp_path):
    deck = "corner_load0p5"
    result, figures = run_trim(tmp_path, no_op=",".join([deck] + retries(deck)),
                               fallback=f"{deck}_settled,{deck}_settled_klu")
    assert result.returncode != 0
    assert "f3db_untrimmed_mhz" in figures
    assert result.stderr == ("trim: 1 run(s) reached their operating point only through ngspice's "
                             f"transient fallback ('{trim.FALLBACK}' in the log): {deck}.sp\n")


def test_settled_rerun_with_the_configured_solver_after_the_sparse_one(tmp_path):
    deck = "search_code3"
    result, figures = run_trim(tmp_path, no_op=",".join([deck] + retries(deck) + [f"{deck}_settled"]))
    assert result.returncode == 0, result.stderr
    assert "f3db_27c_code3_mhz" in figures
    assert journal(tmp_path)[journal(tmp_path).index(f"{deck}_settle"):][:3] == [
        f"{deck}_settle", f"{deck}_settled", f"{deck}_settled_klu"]
    sparse = (tmp_path / "run" / f"{deck}_settled.sp").read_text()
    configured = (tmp_path / "run" / f"{deck}_settled_klu.sp").read_text()
    assert ".option sparse" in sparse and ".option sparse" not in configured
    nodesets = [line for line in sparse.split("\n") if line.startswith(".nodeset")]
    assert nodesets and nodesets == [line for line in configured.split("\n") if line.startswith(".nodeset")]


# once a deck has needed its node sets, the later ones start from theirs

def test_later_node_sets_that_fail_give_way_to_the_direct_paths(tmp_path):
    later = "search_code5"
    result, figures = run_trim(tmp_path, needs_nodeset="search_code3",
                               no_op=f"{later}_settled,{later}_settled_klu")
    assert result.returncode == 0, result.stderr
    assert figures["f3db_27c_code5_mhz"] == [pytest.approx(
        fake_ngspice.cutoff_mhz(5, 27, 1.8, trim.LOADS_UM["0p5"]), rel=1e-3)]
    ran = journal(tmp_path)
    start = ran.index(f"{later}_settle")
    assert ran[start:start + 6] == [f"{later}_settle", f"{later}_settled", f"{later}_settled_klu",
                                    later, "search_code6_settle", "search_code6_settled"]
    assert ran.count(f"{later}_settle") == 1


def test_later_deck_with_no_operating_point_on_any_path_fails(tmp_path):
    later = "corner_load0p4"
    result, figures = run_trim(tmp_path, needs_nodeset="search_code3", no_op=every_attempt(later))
    assert result.returncode != 0
    assert result.stderr == (f"trim: {later}.sp found no operating point with any solver setting, "
                             f"see {later}.log and the logs of its retries\n")
    assert "f3db_load0p5_mhz" in figures and "f3db_load0p4_mhz" not in figures
    ran = journal(tmp_path)
    assert ran[ran.index(f"{later}_settle"):] == [f"{later}_settle", f"{later}_settled",
                                                  f"{later}_settled_klu", later] + retries(later)
    assert not (tmp_path / "run" / "corner_untrimmed.sp").exists()
