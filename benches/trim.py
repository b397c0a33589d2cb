#!/usr/bin/env python3
"""Cutoff trim: the search at 27 C and 1.8 V for the corner's process, then the chosen code at
the corner, at both ends of the output load range."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_MHZ = 2.03
NOMINAL_CODE = 4
LOADS_UM = {"0p5": 15.7, "0p4": 14.04}  # MIM sides for 0.5 pF and 0.4 pF

# ngspice's note when gmin and source stepping have failed and a transient gives the operating
# point instead
FALLBACK = "Transient op started"
SPARSE = ".option sparse"
OP_FAILED = "operating point could not be simulated"
SETTLE_TIME = "20u"
RETRIES = [("sparse", SPARSE), ("gmin", ".option gmin=1e-13"), ("sparse_gmin", ".option sparse gmin=1e-13")]

# the settings that signoff gives its own ngspice runs on this kit
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

DECK = """stillwake trim: AC of the filter at code {code}
.include {header}
{overrides}
.include {netlist}
.include {root}/netlist/stillwake_analog.spice

vdda vdda 0 {{vdd}}
vref vcm_src 0 0.9
rref vcm_src vcm 200
vhi hi_src 0 {{vdd}}
vlo lo_src 0 0
ren hi_src en 1k
rcl lo_src clamp_in 1k
rfc lo_src fc_in 1k
* the tuning loop's chopper stands in one phase, its sample-and-hold tracking
rch lo_src chop_in 1k
rsm hi_src smp_in 1k
rt0 {bit0}_src trim0 1k
rt1 {bit1}_src trim1 1k
rt2 {bit2}_src trim2 1k

vid vid 0 dc 0 ac 1
esrcp inp_src vcm_src vid 0 0.5
esrcn inn_src vcm_src vid 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdda 0 inp inn outp outn vcm en clamp_in fc_in trim0 trim1 trim2 bias_ok chop_in smp_in stillwake_analog
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W={load} L={load} MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W={load} L={load} MF=1

.control
ac dec 100 10k 20meg
let h = v(outp) - v(outn)
wrdata {output} h
.endc
.end
"""


class SimulationError(Exception):
    pass


def bits(code):
    return ["hi" if code >> bit & 1 else "lo" for bit in range(3)]


def _run_once(folder, name, text, wanted_temp, outputs):
    """Run one deck; returns its log and whether its direct operating point failed, through
    ngspice's transient fallback or, where the deck turns that off, with no run at all."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if OP_FAILED in log:
        return log, True
    if run.returncode != 0 or re.search(r"(?im)^\s*error|fatal", log) \
            or not all((folder / output).exists() for output in outputs):
        raise SimulationError(f"ngspice failed on {deck.name}, see {name}.log")
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    if not temperatures or any(abs(float(t) - wanted_temp) > 1e-6 for t in temperatures):
        raise SimulationError(f"{deck.name} ran at {sorted(temperatures)} C, not {wanted_temp:g} C")
    return log, FALLBACK in log


def with_options(text, options):
    """The deck with an .option line just after the first include, which is the corner's
    header, so that it overrides the configuration's solver."""
    lines = text.split("\n")
    first = next((index for index, line in enumerate(lines) if line.lower().startswith(".include")), None)
    if first is None:
        raise SimulationError("the deck has no header to follow")
    return "\n".join(lines[:first + 1] + [options] + lines[first + 1:])


def with_sparse_solver(text):
    return with_options(text, SPARSE)


SETTLE_CONTROL = """.control
set wr_vecnames
set wr_singlescale
tran 10n {stop} 0 20n uic
wrdata {output} all
.endc"""


def settled_guess(folder, name, text, wanted_temp):
    """Node voltages at the end of a transient from all nodes at zero with the supplies on, as
    .nodeset lines: the deck's own circuit, powered up and left to settle."""
    control = re.search(r"(?s)^\.control\n.*?^\.endc", text, re.M)
    if control is None:
        raise SimulationError(f"{name}.sp has no control section to replace")
    output = f"{name}_settle.txt"
    deck = text[:control.start()] + SETTLE_CONTROL.format(stop=SETTLE_TIME, output=output) \
        + text[control.end():]
    log, failed = _run_once(folder, f"{name}_settle", deck, wanted_temp, [output])
    lines = (folder / output).read_text().splitlines()
    names = lines[0].split() if lines else []
    if len(lines) < 2 or not names or names[0] != "time":
        raise SimulationError(f"{output} has no header or no rows")
    for number, line in enumerate(lines[1:], start=2):
        if len(line.split()) != len(names):
            raise SimulationError(f"{output}: {len(line.split())} values for {len(names)} names on line {number}")
    try:
        values = [float(value) for value in lines[-1].split()]
    except ValueError:
        raise SimulationError(f"{output} line {len(lines)}: a value that is not a number") from None
    return "\n".join(f".nodeset v({node})={value:.9g}"
                     for node, value in zip(names[1:], values[1:]) if "#" not in node and node != "time")


# Run folders in which a deck has reached its operating point only from the settled node sets:
# the circuit at this corner is one whose direct paths all fail, each after a long search, so
# later decks there start from the node sets and take the direct paths only where those fail.
_SETTLED_FIRST = set()


def _run_settled(folder, name, text, wanted_temp, outputs, sparse):
    """The deck from node sets at the end of its own settle transient: with the sparse solver,
    as KLU refuses a node set on a node with no matrix element of its own, then, where that
    fails, with the configured solver from the same node sets (gmdc at ss_cold)."""
    guess = settled_guess(folder, name, text, wanted_temp)
    failed = True
    if sparse:
        log, failed = _run_once(folder, f"{name}_settled", with_options(text, SPARSE + "\n" + guess),
                                wanted_temp, outputs)
    if failed:
        log, failed = _run_once(folder, f"{name}_settled_klu", with_options(text, guess),
                                wanted_temp, outputs)
    return log, failed


def run_deck(folder, name, text, wanted_temp, fallbacks, outputs, sparse=True, from_zero=False,
             settled_first=False):
    """Run one deck in folder, which fails on an ngspice error, a missing output file or an
    analysis at another temperature.

    The filter with its tuning loop finds its direct operating point through gmin and source
    stepping only along some paths, and at ss_cold which path works changes with the solver's
    pivoting, so a run whose direct operating point fails is run again with each of RETRIES.
    Failing those, it is run from node sets taken at the end of a transient in which the same
    circuit powers up and settles, with the sparse solver and then with the configured one:
    the operating point is still a direct solution, which Newton reaches from there. Once one
    deck has needed the node sets, later decks in the same folder start from them, and run the
    direct paths only where the node sets fail. A run whose operating point came from the
    transient fallback is added to fallbacks, for the caller to fail on once every run is done;
    one that stopped with no operating point every time fails at once. With sparse False every
    retry keeps the configured solver, for a deck on which ngspice's sparse solver takes minutes
    to fail. A deck whose transient starts from zero (from_zero) takes no operating point, and
    runs as it is first; with settled_first any other deck starts from the node sets."""
    settled_first = not from_zero and (settled_first or Path(folder).resolve() in _SETTLED_FIRST)
    if settled_first:
        log, failed = _run_settled(folder, name, text, wanted_temp, outputs, sparse)
        if not failed:
            return log
    log, failed = _run_once(folder, name, text, wanted_temp, outputs)
    for suffix, options in RETRIES:
        if not failed:
            break
        if not sparse and SPARSE in options:
            continue
        log, failed = _run_once(folder, f"{name}_{suffix}", with_options(text, options), wanted_temp,
                                outputs)
    if failed and not settled_first:
        log, failed = _run_settled(folder, name, text, wanted_temp, outputs, sparse)
        if not failed:
            _SETTLED_FIRST.add(Path(folder).resolve())
    if failed and OP_FAILED in log:
        raise SimulationError(f"{name}.sp found no operating point with any solver setting, "
                              f"see {name}.log and the logs of its retries")
    if failed:
        fallbacks.append(f"{name}.sp")
    return log


def fail_on_fallbacks(fallbacks):
    if fallbacks:
        raise SimulationError(f"{len(fallbacks)} run(s) reached their operating point only through "
                              f"ngspice's transient fallback ('{FALLBACK}' in the log): "
                              f"{', '.join(fallbacks)}")


def simulate(folder, name, code, load, at_27c, fallbacks):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    overrides = ".temp 27\n.param vdd=1.8" if at_27c else ""
    output = f"{name}.txt"
    bit0, bit1, bit2 = bits(code)
    text = DECK.format(code=code, header=header, overrides=overrides, netlist=netlist,
                       root=ROOT, bit0=bit0, bit1=bit1, bit2=bit2,
                       load=LOADS_UM[load], output=output)
    wanted = 27.0 if at_27c else float(os.environ["SIGNOFF_TEMP"])
    run_deck(folder, name, text, wanted, fallbacks, [output])
    record = measure.read_wrdata(folder / output, complex_values=True, count=1)
    f3db, _ = measure.cutoff(record.scale, record.vectors[0], record.path)
    q = measure.second_order_q(record.scale, record.vectors[0], f3db, record.path)
    return f3db / 1e6, q


def choose(cutoffs):
    """The code whose cutoff is closest to the target; the lower code on a tie."""
    return min(sorted(cutoffs), key=lambda code: abs(cutoffs[code] - TARGET_MHZ))


def search(folder, fallbacks):
    """Cutoff (MHz) and Q of every code at 27 C and 1.8 V with 0.5 pF per side, the search that
    trims a part of the corner's process: (code, cutoff, Q) in code order, each as it is run."""
    for code in range(8):
        f3db, q = simulate(folder, f"search_code{code}", code, "0p5", True, fallbacks)
        yield code, f3db, q


def trimmed_code(folder, fallbacks):
    """The code that the search picks for this corner's process."""
    return choose({code: f3db for code, f3db, _ in search(folder, fallbacks)})


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # Every run goes ahead so that the log lists each one whose operating point is not a
    # real one, and the command fails at the end.
    fallbacks = []
    cutoffs = {}
    for code, f3db, q in search(folder, fallbacks):
        cutoffs[code] = f3db
        print(f"f3db_27c_code{code}_mhz = {f3db:.6g}")
        print(f"q_27c_code{code} = {q:.6g}")
    code = choose(cutoffs)
    print(f"code = {code}")

    for load in ("0p5", "0p4"):
        f3db, q = simulate(folder, f"corner_load{load}", code, load, False, fallbacks)
        print(f"f3db_mhz = {f3db:.6g}")
        print(f"f3db_load{load}_mhz = {f3db:.6g}")
        print(f"q_load{load} = {q:.6g}")
    f3db, _ = simulate(folder, "corner_untrimmed", NOMINAL_CODE, "0p5", False, fallbacks)
    print(f"f3db_untrimmed_mhz = {f3db:.6g}")

    fail_on_fallbacks(fallbacks)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
