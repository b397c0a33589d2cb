"""Running a bench script at its command line, and reading the figures that it prints."""

import subprocess
import sys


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
