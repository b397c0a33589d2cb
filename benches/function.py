#!/usr/bin/env python3
"""Whole circuit: the trim search at 27 C and 1.8 V for the corner's process, then the function
deck at the corner with the code it chose."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "function.sp"
SEQUENCER = ROOT / "netlist" / "stillwake_seq.spice"
CYCLES = 4
OUTPUTS = ["function_in.txt", "function_out.txt"]


def resolved(text):
    return text.replace("$ROOT", str(ROOT))


def function_deck(code, deck=DECK):
    """A whole-circuit deck with its code set and the corner's header and cells included. The
    sequencer's d_cosim view names its library through $ROOT, which signoff resolves only in the
    decks that it runs itself, so a resolved copy is included from the run folder."""
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.startswith(".include $ROOT/netlist/stillwake_seq.spice"):
            body.append(f".include {SEQUENCER.name}")
        elif re.match(r"\.param code = \d+$", line):
            body.append(f".param code = {code}")
        else:
            body.append(resolved(line))
    if f".param code = {code}" not in body or f".include {SEQUENCER.name}" not in body:
        raise trim.SimulationError(f"{deck.name} has no code parameter or sequencer include to set")
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join([lines[0]] + header + body)


def trimmed_code(folder, fallbacks):
    """The code that the trim search at 27 C and 1.8 V picks for this corner's process, which
    fails at once on a search run that reached its operating point only through the fallback."""
    code = trim.trimmed_code(folder, fallbacks)
    trim.fail_on_fallbacks(fallbacks)
    return code


def write_sequencer(folder):
    (folder / SEQUENCER.name).write_text(resolved(SEQUENCER.read_text()))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("\n".join(trim.SPICEINIT) + "\n")
    fallbacks = []

    code = trimmed_code(folder, fallbacks)
    print(f"code = {code}")

    write_sequencer(folder)
    log = trim.run_deck(folder, "function", function_deck(code), float(os.environ["SIGNOFF_TEMP"]),
                        fallbacks, OUTPUTS)
    ready = re.findall(r"(?m)^ready_us = (\S+)$", log)
    if len(ready) != 1:
        raise MeasureError("function: no single READY time in the log")
    gain, attenuation = post.function_figures(*(folder / name for name in OUTPUTS), CYCLES)
    print(f"ready_us = {float(ready[0]):.6g}")
    print(f"pass_gain_db = {gain:.6g}")
    print(f"alias_atten_db = {attenuation:.6g}")
    trim.fail_on_fallbacks(fallbacks)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
