#!/usr/bin/env python3
"""Datasheet plots from the data files of one run of signoff."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

AC_CORNERS = ("tt", "ss_cold", "ff_hot")
CUTOFF_LIMITS_MHZ = (1.76, 2.24)
HD3_CORNER = "tt"
HD3_F0 = 100e3
HD3_CYCLES = 2
HD3_HIGHEST = 10
WAKE_CORNER = "tt"
WAKE_CODES = (0, 7)
WAKE_HOLD = 4  # the wake bench's count, benches/wake.sp
WAKE_BAND = 0.02
WAKE_FINAL_SPAN = 1e-6
NOISE_CORNER = "tt"
LARGEST_PNG = 100_000

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


# run folders

def corner_folder(run, bench, corner):
    """RUN/spec/BENCH/CORNER, or the lowest-numbered CORNER_sample_N where the bench's rows
    draw mismatch samples. signoff run and signoff sim --out lay their folders out alike."""
    bench_folder = Path(run) / "spec" / bench
    folder = bench_folder / corner
    if folder.is_dir():
        return folder
    samples = []
    if bench_folder.is_dir():
        for path in bench_folder.iterdir():
            found = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
            if found and path.is_dir():
                samples.append((int(found.group(1)), path))
    if not samples:
        raise PlotError(f"{bench_folder}: no run at {corner}")
    return min(samples)[1]


def read_figures(path, names):
    """The last value printed as 'name = number' for each name; a value that is not a finite
    number, or a name that is missing, fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read ({error})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE.match(line)
        if not found or found.group(1) not in names:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot parse '{line.strip()[:60]}'") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {found.group(1)} is not finite")
        figures[found.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return figures


# data

def read_ac(run, corner):
    """Frequency, gain in dB, trim code and -3 dB frequency of the trim bench's run of the
    chosen code at the corner, with 0.5 pF a side."""
    folder = corner_folder(run, "trim", corner)
    code = read_figures(folder / "command.log", ["code"])["code"]
    if code != int(code) or not 0 <= code <= 7:
        raise PlotError(f"{folder / 'command.log'}: trim code {code:g} is not 0 to 7")
    record = measure.read_wrdata(folder / "corner_load0p5.txt", complex_values=True, count=1)
    f3db, _ = measure.cutoff(record.scale, record.vectors[0], record.path)
    gain = 20 * np.log10(np.abs(record.vectors[0]))
    return {"corner": corner, "code": int(code), "frequency": record.scale, "gain_db": gain,
            "f3db": f3db}


def read_hd3(run):
    """Spectrum of the differential output over the last periods of the tone, in dB below
    the fundamental, with the HD3 figure and the folder it came from."""
    folder = corner_folder(run, "hd3", HD3_CORNER)
    record = measure.read_wrdata(folder / "hd3.txt", count=1)
    time, output = record.scale, record.vectors[0]
    hd3_dbc, fundamental = measure.hd3(time, output, HD3_F0, HD3_CYCLES)
    spectrum = measure.harmonics(time, output, HD3_F0, HD3_CYCLES, HD3_HIGHEST)
    bins = np.arange(1, HD3_HIGHEST * HD3_CYCLES + 1)
    level = 20 * np.log10(np.maximum(spectrum[bins], 1e-30) / fundamental)
    return {"folder": folder.name, "frequency": bins * HD3_F0 / HD3_CYCLES, "level_dbc": level,
            "hd3_dbc": hd3_dbc, "fundamental": fundamental}


def wake_events(time, output, enable, bias_ok, fc, clamp, ready):
    """Times after EN rises of BIAS_OK rising, FC and CLAMP falling, the output settling
    within 2% and READY rising. Each logic signal is read at half of its own highest level."""
    def edge(name, values, rising, start=0.0):
        after = time >= start
        try:
            return measure.crossing_time(time[after], values[after], float(np.max(values)) / 2,
                                         rising)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    t_enable = edge("EN", enable, True)
    events = {"bias_ok": edge("BIAS_OK", bias_ok, True, t_enable) - t_enable}
    for name, values in (("FC", fc), ("CLAMP", clamp)):
        if float(np.interp(t_enable, time, values)) <= float(np.max(values)) / 2:
            raise MeasureError(f"{name} is not high when EN rises")
        events[name.lower()] = edge(name, values, False, t_enable) - t_enable
    events["settle"], events["final"] = measure.settle_time(
        time, output, t_enable, WAKE_BAND, time[-1] - WAKE_FINAL_SPAN)
    events["ready"] = edge("READY", ready, True, t_enable) - t_enable
    if not events["bias_ok"] < events["fc"] < events["clamp"] < events["ready"]:
        raise MeasureError("BIAS_OK, FC, CLAMP and READY are out of order")
    return t_enable, events


def read_wake(run, code):
    """The wake bench's record at one trim code: differential output, EN, BIAS_OK, FC, CLAMP
    and READY on one time scale, and the events after EN."""
    folder = corner_folder(run, "wake", WAKE_CORNER)
    main = measure.read_wrdata(folder / f"wake_code{code}.txt", count=5)
    sequence = measure.read_wrdata(folder / f"wake_sequence_code{code}.txt", count=2)
    if not np.array_equal(main.scale, sequence.scale):
        raise PlotError(f"{folder}: wake_code{code}.txt and wake_sequence_code{code}.txt "
                        "have different time scales")
    output, enable, ready, _, clamp = main.vectors
    fc, bias_ok = sequence.vectors
    try:
        t_enable, events = wake_events(main.scale, output, enable, bias_ok, fc, clamp, ready)
    except MeasureError as error:
        raise PlotError(f"{folder}, code {code}: {error}") from None
    signals = {"EN": enable, "BIAS_OK": bias_ok, "FC": fc, "CLAMP": clamp, "READY": ready}
    return {"code": code, "time": main.scale - t_enable, "output": output, "signals": signals,
            "events": events}


def read_noise(run):
    """Frequency and differential output noise density in V/sqrt(Hz)."""
    folder = corner_folder(run, "noise", NOISE_CORNER)
    record = measure.read_wrdata(folder / "noise.txt", count=1)
    density = record.vectors[0]
    if np.any(density <= 0):
        raise PlotError(f"{record.path}: a noise density that is not positive")
    return {"frequency": record.scale, "density": density}


def read_run(run):
    if not Path(run).is_dir():
        raise PlotError(f"{run}: no such folder")
    return {"ac": [read_ac(run, corner) for corner in AC_CORNERS],
            "hd3": read_hd3(run),
            "wake": [read_wake(run, code) for code in WAKE_CODES],
            "noise": read_noise(run)}


def print_figures(data):
    for curve in data["ac"]:
        print(f"ac_{curve['corner']}_code = {curve['code']}")
        print(f"ac_{curve['corner']}_f3db_mhz = {curve['f3db'] / 1e6:.4g}")
    print(f"hd3_{HD3_CORNER}_dbc = {data['hd3']['hd3_dbc']:.4g}")
    for record in data["wake"]:
        for name, value in record["events"].items():
            unit, scale = ("mv", 1e3) if name == "final" else ("us", 1e6)
            print(f"wake_code{record['code']}_{name}_{unit} = {value * scale:.4g}")


# drawing

def _save(figure, path, run):
    figure.tight_layout()
    metadata = {"Software": None, "Description": f"Generated by doc/plots.py from {run}"}
    figure.savefig(path, dpi=100, metadata=metadata)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_PNG}")


def draw(data, folder, run):
    # matplotlib is loaded here only, so that the readers run and are tested without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    written = []

    # AC response
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for curve in data["ac"]:
        label = f"{curve['corner']}, code {curve['code']}: {curve['f3db'] / 1e6:.3f} MHz"
        axes.semilogx(curve["frequency"], curve["gain_db"], label=label)
    axes.axvspan(CUTOFF_LIMITS_MHZ[0] * 1e6, CUTOFF_LIMITS_MHZ[1] * 1e6, color="0.9",
                 label="cutoff limits")
    axes.axhline(-3, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(1e5, 2e7)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Differential gain at the trimmed code, 0.5 pF a side")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize="small")
    written.append(folder / "stillwake_ac.png")
    _save(figure, written[-1], run)

    # HD3 spectrum
    spectrum = data["hd3"]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.vlines(spectrum["frequency"] / 1e3, -200, spectrum["level_dbc"], linewidth=1.2)
    axes.plot(spectrum["frequency"] / 1e3, spectrum["level_dbc"], "o", markersize=3)
    third = 3 * HD3_F0 / 1e3
    axes.annotate(f"HD3 {spectrum['hd3_dbc']:.1f} dBc", (third, spectrum["hd3_dbc"]),
                  xytext=(8, 8), textcoords="offset points", fontsize="small")
    axes.set_xlim(0, HD3_HIGHEST * HD3_F0 / 1e3 + 25)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    sample = re.fullmatch(r".*_sample_(\d+)", spectrum["folder"])
    where = f"{HD3_CORNER}, mismatch sample {sample.group(1)}" if sample else HD3_CORNER
    axes.set_title(f"Output spectrum, 300 mVpp at 100 kHz in, {where}")
    axes.grid(True, linewidth=0.3)
    written.append(folder / "stillwake_hd3.png")
    _save(figure, written[-1], run)

    # wake-up
    figure, (logic, analog) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                              gridspec_kw={"height_ratios": [1, 1.3]})
    first = data["wake"][0]
    names = list(first["signals"])
    for row, name in enumerate(names):
        values = first["signals"][name]
        logic.plot(first["time"] * 1e6, len(names) - 1 - row + 0.8 * values / np.max(values),
                   linewidth=1.0)
    logic.set_yticks([len(names) - 1 - row + 0.4 for row in range(len(names))], names)
    logic.set_title(f"Wake-up at {WAKE_CORNER}, HOLD = {WAKE_HOLD}, 200 mV differential in "
                    f"(logic at code {first['code']})")
    for record in data["wake"]:
        analog.plot(record["time"] * 1e6, record["output"] * 1e3,
                    label=f"OUTP - OUTN, code {record['code']}", linewidth=1.0)
    analog.set_xlabel("time after EN (us)")
    analog.set_ylabel("output (mV)")
    analog.set_xlim(-0.2, 3.0)
    analog.grid(True, linewidth=0.3)
    logic.grid(True, axis="x", linewidth=0.3)
    analog.legend(loc="lower right", fontsize="small")
    written.append(folder / "stillwake_wake.png")
    _save(figure, written[-1], run)

    # output noise
    noise = data["noise"]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    density = noise["density"] * 1e9
    axes.loglog(noise["frequency"], density)
    ticks = [tick for tick in (10, 20, 30, 50, 100, 200, 300, 500, 1000, 2000, 3000, 5000, 10000)
             if density.min() / 1.2 <= tick <= density.max() * 1.2]
    axes.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title(f"Differential output noise density, {NOISE_CORNER}, code 4")
    axes.grid(True, which="both", linewidth=0.3)
    written.append(folder / "stillwake_noise.png")
    _save(figure, written[-1], run)

    pyplot.close("all")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder that signoff run or signoff sim --out left")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        data = read_run(arguments.run)
        print_figures(data)
        draw(data, Path(arguments.out), arguments.run)
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
