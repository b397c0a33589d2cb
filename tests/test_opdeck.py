"""Tests of benches/opdeck.py at its command line, with a stand-in ngspice."""

import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# STILLWAKE_BENCHES runs these tests against another copy of the bench scripts
BENCHES = Path(os.environ.get("STILLWAKE_BENCHES", ROOT / "benches"))
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(CASES))

import fake_opdeck_ngspice as fake  # noqa: E402
import trim  # noqa: E402
from command_line import check_settled, command_bench, journal, run_script  # noqa: E402

OPDECK = BENCHES / "opdeck.py"
CORNER_TEMP = 125.0
BIAS_NAMES = ["vbn_v", "tail_ua", "vbp_v", "fold_ua", "vcn_v", "ncas_source_v", "vcp_v", "pcas_drop_v",
              "idda_ua"]
CODES = [0, 4, 7]

# the signoff configuration's three commands, with this interpreter for the post command
NOISE = ["benches/noise.sp", "--names", "vn_uvrms", "--outputs", "noise.txt"]
PM = f"{sys.executable} benches/measure.py pm $SIGNOFF_DIR/cmloop_x.txt $SIGNOFF_DIR/cmloop_y.txt"
CMLOOP = ["benches/cmloop.sp", "--outputs", "cmloop_x.txt", "cmloop_y.txt", "--post", PM]
BIAS_LINES = ["benches/bias_lines.sp", "--codes", *map(str, CODES), "--names", *BIAS_NAMES]


def retries(deck):
    return [f"{deck}_{suffix}" for suffix, _ in trim.RETRIES]


def every_attempt(deck):
    """A deck, each of its retries and its settled rerun, by file stem."""
    return ",".join([deck] + retries(deck) + [f"{deck}_settled", f"{deck}_settled_klu"])


def run_opdeck(tmp_path, arguments, with_ngspice=True, **misbehaving):
    header = f".temp {CORNER_TEMP:g}\n.param vdd=1.98\n.param vccd=1.95\n"
    tools, signoff = command_bench(tmp_path, CASES / "fake_opdeck_ngspice.py", header, with_ngspice)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin", SIGNOFF_TEMP=f"{CORNER_TEMP:g}",
                       FAKE_NGSPICE_JOURNAL=str(tmp_path / "journal.txt"), **signoff)
    if not with_ngspice:
        environment["PATH"] = str(tools)
    for name, value in misbehaving.items():
        environment[f"FAKE_NGSPICE_{name.upper()}"] = value
    return run_script(OPDECK, *arguments, cwd=BENCHES.parent, env=environment, timeout=60)


def printed(value):
    """A figure as opdeck prints it, from the text that the stand-in logs."""
    return f"{float(f'{value:.9e}'):.6g}"


def expected_deck(tmp_path, source, code=None):
    lines = (BENCHES / source).read_text().split("\n")
    body = [line.replace("$ROOT", str(BENCHES.parent)) for line in lines[1:]]
    if code is not None:
        body = [f".param code = {code}" if line.startswith(".param code = ") else line for line in body]
    return [lines[0], f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"] + body


# T = A0 exp(-j 2 pi f delay) / (1 + j f / pole) crosses unity at pole sqrt(A0^2 - 1)
def margin(gain, pole, delay):
    ugf = pole * math.sqrt(gain * gain - 1)
    return 180 - math.degrees(math.atan(ugf / pole)) - 360 * ugf * delay, ugf / 1e6


def parameters(loop):
    return ",".join(f"{value:g}" for value in loop)


def check_failed(result, reason):
    assert result.returncode != 0
    assert result.stderr.startswith("opdeck: ")
    assert len(result.stderr.splitlines()) == 1
    assert reason in result.stderr


# known figures

def test_noise_figure_and_its_density(tmp_path):
    result, figures = run_opdeck(tmp_path, NOISE)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"vn_uvrms = {printed(fake.VN_UVRMS)}\n"
    assert figures == {"vn_uvrms": [fake.VN_UVRMS]}
    run = tmp_path / "run"
    assert len((run / "noise.txt").read_text().splitlines()) == round(20 * math.log10(2e6 / 10e3)) + 1
    assert (run / ".spiceinit").read_text() == "\n".join(trim.SPICEINIT) + "\n"
    assert journal(tmp_path) == ["noise"]


@pytest.mark.parametrize("arguments, deck", [(NOISE, "noise"), (CMLOOP, "cmloop"),
                                             (BIAS_LINES[:1] + ["--names", "vbn_v"], "bias_lines")],
                         ids=["noise", "cmloop", "bias_lines"])
def test_deck_has_the_corner_first_and_its_root_resolved(tmp_path, arguments, deck):
    result, _ = run_opdeck(tmp_path, arguments)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "run" / f"{deck}.sp").read_text().split("\n")
    assert lines == expected_deck(tmp_path, f"{deck}.sp")
    assert f".include {BENCHES.parent}/netlist/stillwake_lines.spice" in lines \
        or f".include {BENCHES.parent}/netlist/stillwake_analog.spice" in lines
    assert not any("$ROOT" in line for line in lines)


@pytest.mark.parametrize("codes", [CODES, [7, 0]], ids=["signoff", "reversed"])
def test_bias_lines_at_each_code_in_order(tmp_path, codes):
    arguments = ["benches/bias_lines.sp", "--codes", *map(str, codes), "--names", *BIAS_NAMES]
    result, _ = run_opdeck(tmp_path, arguments)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name}_c{code} = {printed(fake.bias_line(name, code))}"
                                          for code in codes for name in BIAS_NAMES]
    assert journal(tmp_path) == [f"bias_lines_code{code}" for code in codes]
    for code in codes:
        text = (tmp_path / "run" / f"bias_lines_code{code}.sp").read_text()
        assert re.findall(r"(?m)^\.param code\b.*$", text) == [f".param code = {code}"]
        assert text.split("\n") == expected_deck(tmp_path, "bias_lines.sp", code)


def test_bias_lines_without_codes_keep_the_deck_code(tmp_path):
    result, _ = run_opdeck(tmp_path, ["benches/bias_lines.sp", "--names", "tail_ua", "vcp_v"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"tail_ua = {printed(fake.bias_line('tail_ua', 4))}",
                                          f"vcp_v = {printed(fake.bias_line('vcp_v', 4))}"]


# measure.py takes the worse of the two loops
@pytest.mark.parametrize("loops", [{}, {"cmloop_tx": (12.0, 50e3, 150e-9)}], ids=["y_worse", "x_worse"])
def test_cmloop_margin_from_the_post_command(tmp_path, loops):
    result, figures = run_opdeck(tmp_path, CMLOOP, **{name: parameters(loop) for name, loop in loops.items()})
    assert result.returncode == 0, result.stderr
    worst = min((margin(*loops.get(f"cmloop_{vector}", fake.CMLOOPS[vector])) for vector in ("tx", "ty")))
    assert figures == {"pm_deg": [pytest.approx(worst[0], abs=0.05)],
                       "ugf_mhz": [pytest.approx(worst[1], rel=2e-3)]}
    assert (tmp_path / "run" / "post.log").read_text() == result.stdout


def test_known_margins():
    assert margin(*fake.CMLOOPS["tx"]) == pytest.approx((62.64, 0.79975), abs=0.01)
    assert margin(*fake.CMLOOPS["ty"]) == pytest.approx((49.13, 1.4988), abs=0.01)


def test_post_output_follows_the_figures(tmp_path):
    post = f"{sys.executable} -c \"print('extra = 2.5')\""
    result, _ = run_opdeck(tmp_path, NOISE + ["--post", post])
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"vn_uvrms = {printed(fake.VN_UVRMS)}\nextra = 2.5\n"


# bad figures and files

@pytest.mark.parametrize("arguments, misbehaving, reason", [
    (NOISE, {"unprinted": "vn_uvrms"}, "noise: 0 values of vn_uvrms in the log, expected one"),
    (NOISE, {"reprinted": "vn_uvrms"}, "noise: 2 values of vn_uvrms in the log, expected one"),
    (NOISE, {"figure_vn_uvrms": "4.8,73e+01"}, "vn_uvrms is 4.8,73e+01, not a number"),
    (NOISE, {"figure_vn_uvrms": "nan"}, "vn_uvrms is nan, not a number"),
    (NOISE, {"figure_vn_uvrms": "-inf"}, "vn_uvrms is -inf, not a number"),
    (BIAS_LINES, {"unprinted": "tail_ua_code7"}, "bias_lines_code7: 0 values of tail_ua"),
    (BIAS_LINES, {"reprinted": "idda_ua_code0"}, "bias_lines_code0: 2 values of idda_ua"),
    (BIAS_LINES, {"figure_fold_ua_code4": "nan"}, "fold_ua is nan, not a number"),
    (BIAS_LINES, {"figure_vcp_v_code7": "7.1e-0l"}, "vcp_v is 7.1e-0l, not a number"),
    (NOISE, {"temp": "noise"}, "noise.sp ran at ['135.000000'] C, not 125 C"),
], ids=["missing", "repeated", "comma", "nan", "infinite", "missing_at_code7", "repeated_at_code0",
        "nan_at_code4", "letter_at_code7", "temperature"])
def test_bad_figures_fail(tmp_path, arguments, misbehaving, reason):
    result, _ = run_opdeck(tmp_path, arguments, **misbehaving)
    check_failed(result, reason)
    assert result.stdout == ""


@pytest.mark.parametrize("arguments, misbehaving, deck", [
    (NOISE, {"unwritten": "noise.txt"}, "noise"),
    (NOISE[:-1] + ["noise.txt", "density.txt"], {}, "noise"),
    (CMLOOP, {"unwritten": "cmloop_y.txt"}, "cmloop"),
    (CMLOOP, {"unwritten": "cmloop_x.txt"}, "cmloop"),
], ids=["noise", "unknown_output", "cmloop_y", "cmloop_x"])
def test_missing_output_file_fails(tmp_path, arguments, misbehaving, deck):
    result, _ = run_opdeck(tmp_path, arguments, **misbehaving)
    check_failed(result, f"ngspice failed on {deck}.sp, see {deck}.log")
    assert result.stdout == ""
    assert not (tmp_path / "run" / "post.log").exists()


def test_missing_ngspice_fails(tmp_path):
    result, _ = run_opdeck(tmp_path, NOISE, with_ngspice=False)
    check_failed(result, "opdeck: ")
    assert result.stdout == ""


# operating point retries

def test_failed_operating_point_is_run_again(tmp_path):
    result, figures = run_opdeck(tmp_path, BIAS_LINES, no_op="bias_lines_code4")
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua_c4"] == [float(printed(fake.bias_line("tail_ua", 4)))]
    assert journal(tmp_path) == ["bias_lines_code0", "bias_lines_code4", "bias_lines_code4_sparse",
                                 "bias_lines_code7"]


def test_retries_in_their_order(tmp_path):
    deck = "bias_lines_code4"
    first, second, last = retries(deck)
    result, figures = run_opdeck(tmp_path, BIAS_LINES, no_op=f"{deck},{first},{second}")
    assert result.returncode == 0, result.stderr
    assert len(figures) == len(CODES) * len(BIAS_NAMES)
    assert journal(tmp_path) == ["bias_lines_code0", deck, first, second, last, "bias_lines_code7"]
    run = tmp_path / "run"
    lines = (run / f"{deck}.sp").read_text().split("\n")
    for (_, option), name in zip(trim.RETRIES, retries(deck)):
        assert (run / f"{name}.sp").read_text().split("\n") == lines[:2] + [option] + lines[2:]


def test_settled_rerun_rescues_the_noise_deck(tmp_path):
    result, figures = run_opdeck(tmp_path, NOISE, needs_nodeset="noise")
    assert result.returncode == 0, result.stderr
    assert figures == {"vn_uvrms": [fake.VN_UVRMS]}
    assert check_settled(tmp_path / "run", "noise") == [trim.SPARSE]
    assert journal(tmp_path) == ["noise"] + retries("noise") + ["noise_settle", "noise_settled"]


@pytest.mark.parametrize("arguments, deck, later", [(NOISE, "noise", None),
                                                    (BIAS_LINES, "bias_lines_code4", "bias_lines_code7")])
def test_no_operating_point_at_all_fails(tmp_path, arguments, deck, later):
    result, _ = run_opdeck(tmp_path, arguments, no_op=every_attempt(deck))
    assert result.returncode != 0
    assert result.stderr == (f"opdeck: {deck}.sp found no operating point with any solver setting, "
                             f"see {deck}.log and the logs of its retries\n")
    assert result.stdout == ""
    assert journal(tmp_path)[-3:] == [f"{deck}_settle", f"{deck}_settled", f"{deck}_settled_klu"]
    if later:
        assert not (tmp_path / "run" / f"{later}.sp").exists()


@pytest.mark.parametrize("arguments, decks", [(NOISE, ["noise"]), (CMLOOP, ["cmloop"]),
                                              (BIAS_LINES, ["bias_lines_code0"]),
                                              (BIAS_LINES, ["bias_lines_code4", "bias_lines_code7"])],
                         ids=["noise", "cmloop", "bias_lines_code0", "bias_lines_two"])
def test_transient_fallback_fails(tmp_path, arguments, decks):
    result, _ = run_opdeck(tmp_path, arguments, fallback=",".join(every_attempt(deck) for deck in decks))
    check_failed(result, f"opdeck: {len(decks)} run(s) reached their operating point only through "
                         "ngspice's transient fallback")
    assert result.stderr.rstrip().endswith(", ".join(f"{deck}.sp" for deck in decks))
    assert result.stdout == ""
    assert not (tmp_path / "run" / "post.log").exists()
    if arguments is BIAS_LINES:
        assert "bias_lines_code7" in journal(tmp_path)


# post command

@pytest.mark.parametrize("post, misbehaving, reason", [
    (PM, {"cmloop_ty": "0.5,60e3,80e-9"}, "cmloop_y.txt: |T| starts at 0.4999, not above 1"),
    (PM.replace("cmloop_y.txt", "cmloop_z.txt"), {}, "cmloop_z.txt: no such file"),
    (f"{sys.executable} -c 'import sys; sys.exit(3)'", {}, "failed"),
    ("stillwake_no_such_tool", {}, "stillwake_no_such_tool"),
], ids=["low_loop_gain", "missing_file", "exit_status", "no_such_command"])
def test_failing_post_command_fails(tmp_path, post, misbehaving, reason):
    result, _ = run_opdeck(tmp_path, CMLOOP[:-1] + [post], **misbehaving)
    check_failed(result, reason)


def test_post_command_traceback_gives_one_line(tmp_path):
    post = f"{sys.executable} -c \"raise RuntimeError('bad loop file')\""
    result, _ = run_opdeck(tmp_path, CMLOOP[:-1] + [post])
    check_failed(result, "bad loop file")


# code parameters

@pytest.mark.parametrize("count", [0, 2])
def test_deck_without_one_code_parameter_fails(tmp_path, count):
    source = (BENCHES / "bias_lines.sp").read_text().split("\n")
    lines = [other for line in source
             for other in ([line] * count if line.startswith(".param code = ") else [line])]
    deck = tmp_path / "bias_lines.sp"
    deck.write_text("\n".join(lines))
    result, _ = run_opdeck(tmp_path, [deck, "--codes", "4", "--names", "vbn_v"])
    check_failed(result, f"bias_lines.sp has {count} code parameters, expected one")
    assert journal(tmp_path) == []


def test_codes_on_a_deck_without_a_code_fails(tmp_path):
    result, _ = run_opdeck(tmp_path, NOISE + ["--codes", "4"])
    check_failed(result, "noise.sp has 0 code parameters, expected one")
    assert journal(tmp_path) == []


# command line

def test_bad_code_argument_gives_one_line(tmp_path):
    result, _ = run_opdeck(tmp_path, ["benches/bias_lines.sp", "--codes", "four", "--names", "vbn_v"])
    check_failed(result, "four")


# each code's output files kept under their own names

def density(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    values = {float(row[1]) for row in rows}
    assert len(values) == 1
    return values.pop()


@pytest.mark.parametrize("codes", [[7, 0], [0, 7]], ids=["high_first", "low_first"])
def test_outputs_kept_for_each_code(tmp_path, codes):
    arguments = [str(CASES / "coded_noise.sp"), "--codes", *map(str, codes), "--names", "vn_uvrms",
                 "--outputs", "noise.txt"]
    result, _ = run_opdeck(tmp_path, arguments)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"vn_uvrms_c{code} = {printed(fake.VN_UVRMS)}" for code in codes]
    run = tmp_path / "run"
    flat = density(run / "noise_c0.txt")
    # 20 points a decade from 10 kHz: the last of them at 10 kHz * 10^(46/20)
    assert flat == pytest.approx(fake.VN_UVRMS * 1e-6 / math.sqrt(10e3 * 10 ** 2.3 - 10e3), rel=1e-6)
    assert density(run / "noise_c7.txt") == pytest.approx(flat * 1.07, rel=1e-6)
    assert density(run / "noise.txt") == density(run / f"noise_c{codes[-1]}.txt")


def test_coded_deck_without_its_output_fails(tmp_path):
    arguments = [str(CASES / "coded_noise.sp"), "--codes", "0", "7", "--outputs", "noise.txt"]
    result, _ = run_opdeck(tmp_path, arguments, unwritten="noise.txt")
    check_failed(result, "ngspice failed on coded_noise_code0.sp")
    assert not (tmp_path / "run" / "noise_c0.txt").exists()


# retries with the configured solver only

def test_no_sparse_keeps_the_configured_solver(tmp_path):
    deck = "bias_lines_code4"
    arguments = BIAS_LINES + ["--no-sparse"]
    result, figures = run_opdeck(tmp_path, arguments, needs_nodeset=deck)
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua_c4"] == [float(printed(fake.bias_line("tail_ua", 4)))]
    assert journal(tmp_path) == ["bias_lines_code0", deck, f"{deck}_gmin", f"{deck}_settle",
                                 f"{deck}_settled_klu", "bias_lines_code7_settle",
                                 "bias_lines_code7_settled_klu"]
    for path in (tmp_path / "run").glob("*.sp"):
        assert trim.SPARSE not in path.read_text()


def test_no_sparse_without_any_operating_point_fails(tmp_path):
    deck = "noise"
    result, _ = run_opdeck(tmp_path, NOISE + ["--no-sparse"], no_op=every_attempt(deck))
    check_failed(result, f"{deck}.sp found no operating point with any solver setting")
    assert journal(tmp_path) == [deck, f"{deck}_gmin", f"{deck}_settle", f"{deck}_settled_klu"]


# codes at once, each in a folder of its own

@pytest.mark.parametrize("codes, jobs", [(CODES, 3), ([7, 0], 2), ([7, 4, 0], 2)],
                         ids=["signoff", "reversed", "fewer_jobs"])
def test_codes_at_once_print_in_the_order_asked(tmp_path, codes, jobs):
    arguments = ["benches/bias_lines.sp", "--codes", *map(str, codes), "--names", *BIAS_NAMES,
                 "--jobs", str(jobs)]
    result, _ = run_opdeck(tmp_path, arguments)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name}_c{code} = {printed(fake.bias_line(name, code))}"
                                          for code in codes for name in BIAS_NAMES]
    assert sorted(journal(tmp_path)) == sorted(f"bias_lines_code{code}" for code in codes)
    run = tmp_path / "run"
    for code in codes:
        place = run / f"code{code}"
        assert (place / f"bias_lines_code{code}.sp").read_text().split("\n") == \
            expected_deck(tmp_path, "bias_lines.sp", code)
        assert (place / ".spiceinit").read_text().splitlines() == trim.SPICEINIT
    assert not list(run.glob("*.sp"))


@pytest.mark.parametrize("codes", [[7, 0], [0, 7]], ids=["high_first", "low_first"])
def test_codes_at_once_keep_each_output(tmp_path, codes):
    arguments = [str(CASES / "coded_noise.sp"), "--codes", *map(str, codes), "--names", "vn_uvrms",
                 "--outputs", "noise.txt", "--jobs", "2"]
    result, _ = run_opdeck(tmp_path, arguments)
    assert result.returncode == 0, result.stderr
    run = tmp_path / "run"
    flat = density(run / "noise_c0.txt")
    assert flat == pytest.approx(fake.VN_UVRMS * 1e-6 / math.sqrt(10e3 * 10 ** 2.3 - 10e3), rel=1e-6)
    assert density(run / "noise_c7.txt") == pytest.approx(flat * 1.07, rel=1e-6)
    for code in codes:
        assert density(run / f"code{code}" / "noise.txt") == density(run / f"noise_c{code}.txt")


def test_node_sets_first_only_in_the_folder_that_needed_them(tmp_path):
    deck = "bias_lines_code4"
    result, figures = run_opdeck(tmp_path, BIAS_LINES + ["--jobs", "3"], needs_nodeset=deck)
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua_c4"] == [float(printed(fake.bias_line("tail_ua", 4)))]
    ran = journal(tmp_path)
    assert sorted(ran) == sorted(["bias_lines_code0", "bias_lines_code7", deck] + retries(deck)
                                 + [f"{deck}_settle", f"{deck}_settled"])
    check_settled(tmp_path / "run" / "code4", deck)


@pytest.mark.parametrize("jobs", ["1", "3"])
def test_settled_decks_start_from_their_node_sets(tmp_path, jobs):
    result, _ = run_opdeck(tmp_path, BIAS_LINES + ["--no-sparse", "--settled", "--jobs", jobs])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"{name}_c{code} = {printed(fake.bias_line(name, code))}"
                                          for code in CODES for name in BIAS_NAMES]
    ran = journal(tmp_path)
    assert sorted(ran) == sorted(f"bias_lines_code{code}{suffix}" for code in CODES
                                 for suffix in ("_settle", "_settled_klu"))
    run = tmp_path / "run"
    for code in CODES:
        place = run if jobs == "1" else run / f"code{code}"
        assert not (place / f"bias_lines_code{code}.sp").exists()
        settled = (place / f"bias_lines_code{code}_settled_klu.sp").read_text().split("\n")
        assert trim.SPARSE not in settled and any(line.startswith(".nodeset v(") for line in settled)
        assert f".param code = {code}" in settled


def test_settled_node_sets_that_fail_give_way_to_the_direct_deck(tmp_path):
    deck = "bias_lines_code4"
    result, figures = run_opdeck(tmp_path, BIAS_LINES + ["--no-sparse", "--settled"],
                                 no_op=f"{deck}_settled_klu")
    assert result.returncode == 0, result.stderr
    assert figures["tail_ua_c4"] == [float(printed(fake.bias_line("tail_ua", 4)))]
    ran = journal(tmp_path)
    assert ran[ran.index(f"{deck}_settle"):][:4] == [f"{deck}_settle", f"{deck}_settled_klu", deck,
                                                     "bias_lines_code7_settle"]


@pytest.mark.parametrize("jobs", ["1", "3"])
def test_a_code_with_no_operating_point_fails_the_codes(tmp_path, jobs):
    deck = "bias_lines_code4"
    result, figures = run_opdeck(tmp_path, BIAS_LINES + ["--jobs", jobs], no_op=every_attempt(deck))
    check_failed(result, f"{deck}.sp found no operating point with any solver setting")
    assert figures == {}


@pytest.mark.parametrize("arguments, reason", [
    (BIAS_LINES + ["--jobs", "0"], "0 jobs; at least one is needed"),
    (BIAS_LINES + ["--jobs", "two"], "'two' is not a whole number"),
    (NOISE + ["--jobs", "2"], "--jobs needs --codes"),
], ids=["zero", "word", "no_codes"])
def test_bad_jobs_fail(tmp_path, arguments, reason):
    result, _ = run_opdeck(tmp_path, arguments)
    check_failed(result, reason)
    assert journal(tmp_path) == []
