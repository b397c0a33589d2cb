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
