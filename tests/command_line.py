"""Running a bench script at its command line, and reading the figures that it prints."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import fake_ngspice  # noqa: E402


def read_figures(stdout):
    """Every 'name = value' line, as lists of values by name; any other line raises."""
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def run_script(script, *arguments, timeout=60, **options):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)],
                            capture_output=True, text=True, timeout=timeout, **options)
    return result, read_figures(result.stdout)


def command_bench(folder, stand_in, header, with_ngspice=True):
    """What signoff gives a command bench, with a stand-in ngspice: a bin folder holding it,
    a header with the given text, an empty cells file and a run folder. Returns the bin folder
    and the environment variables, which the caller completes."""
    tools = folder / "bin"
    tools.mkdir()
    if with_ngspice:
        wrapper = tools / "ngspice"
        wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{stand_in}" "$@"\n')
        wrapper.chmod(0o755)
    header_file = folder / "header.spice"
    header_file.write_text(header)
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n")
    run = folder / "run"
    run.mkdir()
    return tools, {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header_file),
                   "SIGNOFF_NETLIST": str(netlist)}


def journal(folder):
    """The decks that the stand-in ran, by stem, in order."""
    path = folder / "journal.txt"
    return path.read_text().split() if path.exists() else []


def nodesets(text):
    return re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", text)


def check_settled(run, name, settle_time=20e-6):
    """Check the settle deck and the settled rerun that run_deck made for deck name in folder run:
    the same circuit with the settle transient for its control section, then the deck again with
    node sets from the last row of the settle file, '#' names left out, after the first include
    and any option lines placed there. Returns those option lines."""
    deck = (run / f"{name}.sp").read_text()
    settle = (run / f"{name}_settle.sp").read_text()
    start, end = deck.index(".control\n"), deck.index(".endc") + len(".endc")
    assert settle == deck[:start] + SETTLE_CONTROL.format(output=f"{name}_settle.txt") + deck[end:]

    rows = (run / f"{name}_settle.txt").read_text().splitlines()
    names, last = rows[0].split(), rows[-1].split()
    wanted = [(node, float(value)) for node, value in zip(names[1:], last[1:]) if "#" not in node]
    settled = (run / f"{name}_settled.sp").read_text()
    given = nodesets(settled)
    assert [node for node, _ in given] == [node for node, _ in wanted]
    for (_, value), (_, expected) in zip(given, wanted):
        assert float(value) == pytest.approx(expected, rel=1e-8)

    # against the stand-in's own voltages
    known = [(node, fake_ngspice.settling(node, settle_time)) for node in fake_ngspice.SETTLED
             if "#" not in node]
    assert [node for node, _ in given] == [node for node, _ in known]
    for (_, value), (_, expected) in zip(given, known):
        assert float(value) == pytest.approx(expected, rel=1e-6)

    lines = deck.split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith(".include"))
    after = settled.split("\n")[first + 1:]
    options = after[:next(index for index, line in enumerate(after) if not line.startswith(".option"))]
    block = [f".nodeset v({node})={value}" for node, value in given]
    assert settled.split("\n") == lines[:first + 1] + options + block + lines[first + 1:]
    return options


SETTLE_CONTROL = """.control
set wr_vecnames
set wr_singlescale
tran 10n 20u 0 20n uic
wrdata {output} all
.endc"""
