#!/usr/bin/env python3
"""Runs a deck whose analysis starts from the operating point of the whole tuned bias, through
the trim bench's retries, and prints the figures that the deck prints."""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def deck_text(path, code=None):
    """The deck with the corner's header and cells included, $ROOT resolved and, if given, its
    code parameter set."""
    lines = path.read_text().split("\n")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    if code is not None:
        found = [index for index, line in enumerate(body) if re.match(r"\.param code = \d+$", line)]
        if len(found) != 1:
            raise trim.SimulationError(f"{path.name} has {len(found)} code parameters, expected one")
        body[found[0]] = f".param code = {code}"
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join([lines[0]] + header + body)


def figures(log, names, deck):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(found) != 1:
            raise MeasureError(f"{deck}: {len(found)} values of {name} in the log, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{deck}: {name} is {found[0]}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{deck}: {name} is {found[0]}, not a number")
        values[name] = value
    return values


def _jobs(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} jobs; at least one is needed")
    return value


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = Parser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--names", nargs="*", default=[], help="figures that the deck prints")
    parser.add_argument("--codes", nargs="+", type=int,
                        help="run once a code, with _c<code> after each figure's name and output's stem")
    parser.add_argument("--outputs", nargs="*", default=[], help="files that the deck must write")
    parser.add_argument("--post", help="command run from the project root after the deck, whose output is passed on")
    parser.add_argument("--no-sparse", action="store_true",
                        help="retry a failed operating point with the configured solver only")
    parser.add_argument("--settled", action="store_true",
                        help="start each deck from node sets at the end of its own settle transient")
    parser.add_argument("--jobs", type=_jobs, default=1,
                        help="codes run at once, each in a folder code<code> of its own")
    arguments = parser.parse_args(argv)
    if arguments.jobs > 1 and not arguments.codes:
        raise MeasureError("--jobs needs --codes")

    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text("\n".join(trim.SPICEINIT) + "\n")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    fallbacks = []
    stem = arguments.deck.stem

    def run_code(code):
        """One code's deck: its log, its figures and its outputs kept under their own names."""
        name = stem if code is None else f"{stem}_code{code}"
        place = folder
        if arguments.jobs > 1:
            place = folder / f"code{code}"
            place.mkdir(exist_ok=True)
            (place / ".spiceinit").write_text("\n".join(trim.SPICEINIT) + "\n")
        log = trim.run_deck(place, name, deck_text(arguments.deck, code), temperature, fallbacks,
                            arguments.outputs, sparse=not arguments.no_sparse,
                            settled_first=arguments.settled)
        suffix = "" if code is None else f"_c{code}"
        for output in arguments.outputs:
            # each code's files kept under their own names, as the next code writes them again
            if code is not None:
                made = place / output
                kept = folder / output
                kept.with_name(f"{kept.stem}{suffix}{kept.suffix}").write_bytes(made.read_bytes())
        return [(f"{key}{suffix}", value) for key, value in figures(log, arguments.names, name).items()]

    codes = arguments.codes or [None]
    if arguments.jobs == 1:
        # one after another, stopping at the first code that fails
        printed = [pair for code in codes for pair in run_code(code)]
    else:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run_code, code) for code in codes]
            try:
                # the figures in the order of the codes asked, and the first failure in that order
                printed = [pair for future in futures for pair in future.result()]
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
    trim.fail_on_fallbacks(fallbacks)
    for key, value in printed:
        print(f"{key} = {value:.6g}")

    if arguments.post:
        command = [part.replace("$SIGNOFF_DIR", str(folder)) for part in shlex.split(arguments.post)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            said = (result.stderr.strip() or result.stdout.strip() or "no message").splitlines()[-1]
            raise MeasureError(f"{arguments.post} failed, see post.log: {said}")
        sys.stdout.write(result.stdout)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (trim.SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"opdeck: {error}", file=sys.stderr)
        sys.exit(1)
