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
rt0 {bit0}_src trim0 1k
rt1 {bit1}_src trim1 1k
rt2 {bit2}_src trim2 1k

vid vid 0 dc 0 ac 1
esrcp inp_src vcm_src vid 0 0.5
esrcn inn_src vcm_src vid 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut vdda 0 inp inn outp outn vcm en clamp_in fc_in trim0 trim1 trim2 bias_ok stillwake_analog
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


def run_deck(folder, name, text, wanted_temp, fallbacks, outputs):
    """Run one deck in folder, which fails on an ngspice error, a missing output file or an
    analysis at another temperature. A run whose operating point came from the transient
    fallback is added to fallbacks, for the caller to fail on once every run is done."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error|fatal", log) \
            or not all((folder / output).exists() for output in outputs):
        raise SimulationError(f"ngspice failed on {deck.name}, see {name}.log")
    if FALLBACK in log:
        fallbacks.append(deck.name)
    temperatures = set(re.findall(r"Doing analysis at TEMP = (\S+)", log))
    if not temperatures or any(abs(float(t) - wanted_temp) > 1e-6 for t in temperatures):
        raise SimulationError(f"{deck.name} ran at {sorted(temperatures)} C, not {wanted_temp:g} C")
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # Every run goes ahead so that the log lists each one whose operating point is not a
    # real one, and the command fails at the end.
    fallbacks = []
    cutoffs = {}
    for code in range(8):
        f3db, q = simulate(folder, f"search_code{code}", code, "0p5", True, fallbacks)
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
