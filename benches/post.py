#!/usr/bin/env python3
"""Bench figures that combine several measurements: function, wake and gmdc."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

GMDC_PEAK = 0.15
GMDC_WAKE_INPUT = 0.2
GMDC_FIT_ORDER = 5


def _figure(name, value):
    print(f"{name} = {value:.6g}")


# function

def function_figures(in_path, out_path, cycles):
    """Gain of the 1 MHz tone and attenuation of the 18 MHz tone, both over the last
    `cycles` periods of 1 MHz."""
    vin = measure.read_wrdata(in_path, count=1)
    vout = measure.read_wrdata(out_path, count=1)
    figures = {}
    for name, frequency, periods in (("pass", 1e6, cycles), ("alias", 18e6, 18 * cycles)):
        a_in = measure.tone_amplitude(vin.scale, vin.vectors[0], frequency, periods)
        a_out = measure.tone_amplitude(vout.scale, vout.vectors[0], frequency, periods)
        if a_in <= 0 or a_out <= 0:
            raise MeasureError(f"no {frequency / 1e6:g} MHz tone")
        figures[name] = 20 * math.log10(a_out / a_in)
    return figures["pass"], -figures["alias"]


# wake

CLAMP_EDGE = 0.9


def wake_figures(path, band, final_span):
    """Settling of the output after EN rises, READY's time against it, and X just before
    CLAMP falls.

    The file holds the differential output, EN, READY, X's differential voltage and CLAMP.
    EN and READY are read at half of their own highest level. X is taken where CLAMP has
    fallen to 90% of its level at EN's rise, so that the clamps are still closed.
    """
    record = measure.read_wrdata(path, count=5)
    time = record.scale
    output, enable, ready, x, clamp = record.vectors
    t_enable = measure.crossing_time(time, enable, float(np.max(enable)) / 2, True)
    t_ready = measure.crossing_time(time, ready, float(np.max(ready)) / 2, True)
    settle, final = measure.settle_time(time, output, t_enable, band, time[-1] - final_span)

    high = float(np.interp(t_enable, time, clamp))
    if high <= float(np.max(clamp)) / 2:
        raise MeasureError(f"{record.path}: CLAMP is not high when EN rises")
    after = time >= t_enable
    t_clamp = measure.crossing_time(time[after], clamp[after], CLAMP_EDGE * high, False)
    x_clamped = float(np.interp(t_clamp, time, x))
    return settle, t_ready - t_enable, final, x_clamped


def _time_mean(time, values):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def tail_at_ready(path, window, final_span):
    """Distance of a tail current from its final value when READY rises, in percent, with the
    current at READY and its final value. The file holds the current and READY. The current is
    averaged over the window that ends at READY, which spans the sample-and-hold's steps, and
    its final value over the last final_span of the run."""
    record = measure.read_wrdata(path, count=2)
    time = record.scale
    current, ready = record.vectors
    t_ready = measure.crossing_time(time, ready, float(np.max(ready)) / 2, True)
    if t_ready - window < time[0] or t_ready > time[-1] - final_span:
        raise MeasureError(f"{record.path}: READY at {t_ready:.4g} s leaves no window or final span")
    before = (time >= t_ready - window) & (time <= t_ready)
    last = time >= time[-1] - final_span
    if np.count_nonzero(before) < 2 or np.count_nonzero(last) < 2:
        raise MeasureError(f"{record.path}: too few points to average")
    at_ready = _time_mean(time[before], current[before])
    final = _time_mean(time[last], current[last])
    if final <= 0:
        raise MeasureError(f"{record.path}: the final current is {final:.4g}, not positive")
    return 100 * abs(at_ready - final) / final, at_ready, final


# gmdc

def gmdc_figures(voltage, current):
    """Small-signal G, a3/a1, HD3 of a 150 mV peak sine through the static curve, and the
    incremental G at 200 mV relative to G at zero.

    current is the differential output current, positive for a positive input.
    """
    if len(voltage) < 2 * GMDC_FIT_ORDER or voltage[0] > -GMDC_WAKE_INPUT or voltage[-1] < GMDC_WAKE_INPUT:
        raise MeasureError(f"the sweep must cover +-{GMDC_WAKE_INPUT:g} V")
    current = current - np.interp(0.0, voltage, current)
    slope = np.gradient(current, voltage)
    g0 = float(np.interp(0.0, voltage, slope))
    if g0 <= 0:
        raise MeasureError(f"G at zero input is {g0:.4g} S, not positive")

    inside = np.abs(voltage) <= GMDC_PEAK + 1e-12
    fit = np.polyfit(voltage[inside], current[inside], GMDC_FIT_ORDER)
    a1, a3 = fit[-2], fit[-4]

    phase = 2 * np.pi * np.arange(4096) / 4096
    wave = np.interp(GMDC_PEAK * np.sin(phase), voltage, current)
    spectrum = np.abs(np.fft.rfft(wave))
    hd3 = 20 * math.log10(spectrum[3] / spectrum[1])

    g_wake = min(float(np.interp(GMDC_WAKE_INPUT, voltage, slope)),
                 float(np.interp(-GMDC_WAKE_INPUT, voltage, slope)))
    return g0, a3 / a1, hd3, g_wake / g0


def _pairs(arguments, per_code):
    if len(arguments.files) != per_code * len(arguments.codes):
        raise MeasureError(f"{len(arguments.files)} files for {len(arguments.codes)} codes, "
                           f"expected {per_code} a code")
    if len(set(arguments.codes)) != len(arguments.codes):
        raise MeasureError("a code is given twice")
    return [(code, arguments.files[per_code * index:per_code * (index + 1)])
            for index, code in enumerate(arguments.codes)]


def _run_function(arguments):
    if arguments.nominal not in arguments.codes:
        raise MeasureError(f"nominal code {arguments.nominal} is not among the codes")
    figures = [(code, function_figures(*files, arguments.cycles))
               for code, files in _pairs(arguments, 2)]
    for code, (gain, attenuation) in figures:
        if code == arguments.nominal:
            _figure("pass_gain_db", gain)
        _figure("alias_atten_db", attenuation)
        _figure(f"pass_gain_code{code}_db", gain)
        _figure(f"alias_atten_code{code}_db", attenuation)


def _run_wake(arguments):
    figures = [(code, wake_figures(*files, arguments.band, arguments.final_span))
               for code, files in _pairs(arguments, 1)]
    if arguments.loop:
        if len(arguments.loop) != len(arguments.codes):
            raise MeasureError(f"{len(arguments.loop)} loop files for {len(arguments.codes)} codes")
        for code, path in zip(arguments.codes, arguments.loop):
            error, at_ready, final = tail_at_ready(path, arguments.loop_window, arguments.final_span)
            _figure("tail_at_ready_pct", error)
            _figure(f"tail_at_ready_code{code}_pct", error)
            _figure(f"tail_at_ready_code{code}_ua", at_ready * 1e6)
            _figure(f"tail_final_code{code}_ua", final * 1e6)
    for code, (settle, ready, final, x_clamped) in figures:
        _figure("settle_us", settle * 1e6)
        _figure("ready_margin_us", (ready - settle) * 1e6)
        _figure("x_clamped_mv", abs(x_clamped) * 1e3)
        _figure(f"settle_code{code}_us", settle * 1e6)
        _figure(f"ready_code{code}_us", ready * 1e6)
        _figure(f"ready_margin_code{code}_us", (ready - settle) * 1e6)
        _figure(f"settled_code{code}_mv", final * 1e3)
        _figure(f"x_clamped_code{code}_mv", abs(x_clamped) * 1e3)


def _run_gmdc(arguments):
    suffixes = ("", "_code7")
    if len(arguments.files) > len(suffixes):
        raise MeasureError(f"{len(arguments.files)} files, expected two at most (codes 4 and 7)")
    figures = []
    for path, suffix in zip(arguments.files, suffixes):
        record = measure.read_wrdata(path, count=1)
        figures.append((suffix, gmdc_figures(record.scale, record.vectors[0])))
    for suffix, (g0, a3_rel, hd3, g_wake) in figures:
        _figure(f"g{suffix}_us", g0 * 1e6)
        _figure(f"a3_rel{suffix}", a3_rel)
        _figure(f"hd3{suffix}_dbc", hd3)
        _figure(f"g200_rel{suffix}", g_wake)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("function", help="input and output file for each code")
    command.add_argument("files", nargs="+")
    command.add_argument("--codes", type=int, nargs="+", required=True)
    command.add_argument("--nominal", type=int, required=True)
    command.add_argument("--cycles", type=int, default=4)
    command.set_defaults(run=_run_function)

    command = commands.add_parser("wake", help="one file for each code")
    command.add_argument("files", nargs="+")
    command.add_argument("--codes", type=int, nargs="+", required=True)
    command.add_argument("--band", type=float, default=0.02)
    command.add_argument("--final-span", type=float, default=1e-6)
    command.add_argument("--loop", nargs="+", help="a tail current and READY, a file for each code")
    command.add_argument("--loop-window", type=float, default=400e-9)
    command.set_defaults(run=_run_wake)

    command = commands.add_parser("gmdc")
    command.add_argument("files", nargs="+")
    command.set_defaults(run=_run_gmdc)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (MeasureError, OSError, ValueError) as error:
        print(f"post {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
