"""The datasheet's plots, from a sign-off run's spec folder and the loop model."""

import argparse
import csv
import io
import math
import time
import warnings
from pathlib import Path

import numpy as np

from model import spectrum, sweep
from model.loop import Loop, run

SPEC = "build/signoff/lecmono/spec"
DOC = Path(__file__).resolve().parent.parent / "doc"
SOFTWARE = "model/plots.py"
CORNERS = ("tt", "slow", "fast")
OTAS = ("ota1", "ota2")
HEADER = ["row", "where", "value", "unit", "netlist"]

# the model bench's tone run
LEVEL_FS = 0.5
SEED = 1
CLOCKS = sweep.CLOCKS
BAND = spectrum.BAND
# The -6 dBFS point is the spectrum's own run at exactly half scale, so it is left out here.
LEVELS_DB = (-80, -75, -70, -65, -60, -55, -50, -45, -40, -35, -30, -25, -20, -15, -10, -8,
             -4, -3, -2, -1.5, -1, -0.5, 0)
# the bench prints its SNDR to two decimals
SNDR_AGREEMENT_DB = 0.01

WIDTH_LIMIT = 3.0
SIZE = (6.4, 4.0)
DPI = 100
# signoff's netlist column in the project's words
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


class DataError(Exception):
    """A file, row or corner that the plots need is missing or garbled."""


def read_wrdata(path, count):
    """Frequency and count value arrays from an ngspice wrdata file, which repeats the frequency for each vector."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        # numpy appends advice on usecols, which is no help here
        reason = str(error).split("; use")[0]
        raise DataError(f"{path} is garbled: {reason}") from None
    if data.shape[1] != 2 * count or len(data) < 2:
        raise DataError(f"{path} has {data.shape[1]} columns and {len(data)} lines, "
                        f"not {2 * count} columns and two lines or more")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path} holds a value that is not finite")

    frequency = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, 2 * index], frequency):
            raise DataError(f"{path}: the frequency in column {2 * index + 1} differs from column 1")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: the frequency is not positive and increasing")
    return frequency, [data[:, 2 * index + 1] for index in range(count)]


def read_values(path):
    """The rows of a values.csv as (row, where, value, unit, netlist), each value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DataError(f"{path} does not begin with the header {','.join(HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DataError(f"{path} line {number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise DataError(f"{path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path} line {number}: {value} is not finite")
        rows.append((name, where, value, unit, netlist))
    return rows


def conditions(where):
    """Corner, temperature and supply of a 'tt temp=-20 vdd=1.08' place, or None when it is not one."""
    corner, *changes = where.split() or [""]
    found = {}
    for change in changes:
        name, equals, value = change.partition("=")
        if not equals or name not in ("temp", "vdd") or name in found:
            return None
        try:
            found[name] = float(value)
        except ValueError:
            return None
    if set(found) != {"temp", "vdd"}:
        return None
    return corner, found["temp"], found["vdd"]


def width_errors(rows, name="width"):
    """The width row as {corner: {vdd: (temperatures, errors)}}, each corner on a whole grid of two temperatures or more."""
    points = {}
    units = set()
    for row, where, value, unit, _ in rows:
        if row != name:
            continue
        place = conditions(where)
        if place is None:
            raise DataError(f"the {name} row at '{where}' does not give a corner, temp and vdd")
        if place[0] not in CORNERS:
            raise DataError(f"the {name} row is at corner {place[0]}, and the plot holds {', '.join(CORNERS)}")
        if place in points:
            raise DataError(f"the {name} row has two values at '{where}'")
        points[place] = value
        units.add(unit)
    if not points:
        raise DataError(f"the values have no {name} row")
    if units != {"%"}:
        raise DataError(f"the {name} row is in {', '.join(sorted(units))}, not %")

    errors = {}
    for corner in CORNERS:
        here = {(temp, vdd): value for (at, temp, vdd), value in points.items() if at == corner}
        if not here:
            raise DataError(f"the {name} row has no value at corner {corner}")
        temperatures = sorted({temp for temp, _ in here})
        supplies = sorted({vdd for _, vdd in here})
        missing = [(temp, vdd) for temp in temperatures for vdd in supplies if (temp, vdd) not in here]
        if missing:
            raise DataError(f"the {name} row at corner {corner} has no value at "
                            + ", ".join(f"temp={temp:g} vdd={vdd:g}" for temp, vdd in missing))
        if len(temperatures) < 2:
            raise DataError(f"the {name} row at corner {corner} has one temperature only")
        errors[corner] = {vdd: (np.array(temperatures), np.array([here[temp, vdd] for temp in temperatures]))
                          for vdd in supplies}
    return errors


def value_at(rows, name, where):
    found = [value for row, at, value, _, _ in rows if row == name and at == where]
    if len(found) != 1:
        raise DataError(f"the values have {len(found)} {name} rows at {where}, not one")
    return found[0]


def tone_run(loop, level_fs):
    """Decisions and SNDR of the model bench's tone run at one input level."""
    tone = spectrum.coherent_tone(CLOCKS, loop.period)
    try:
        bits = run(loop, level_fs, CLOCKS, tone_hz=tone, seed=SEED, noise=True)
        return bits, spectrum.sndr(bits, loop.period, tone, band=BAND, full_scale=loop.full_scale)
    except (ValueError, FloatingPointError) as error:
        raise DataError(f"the loop model at {20 * math.log10(level_fs):.1f} dBFS failed: {error}") from None


def spectrum_dbfs(bits, loop):
    """Frequency and the windowed spectrum, scaled so that a full-scale sine peaks at 0 dBFS."""
    window = spectrum.blackman_harris(len(bits))
    amplitude = 2 * np.abs(np.fft.rfft(window * loop.full_scale * (2.0 * bits - 1.0))) / window.sum()
    frequency = np.fft.rfftfreq(len(bits), loop.period)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / loop.full_scale)
    return frequency[1:], level[1:]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def figure(title, panels=1):
    plt = pyplot()
    fig, axes = plt.subplots(panels, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=9)
    fig.text(0.995, 0.005, f"Generated by {SOFTWARE}", ha="right", va="bottom", fontsize=6, color="grey")
    for axis in axes[:, 0]:
        axis.grid(True, which="major", linewidth=0.4, alpha=0.6)
    return fig, list(axes[:, 0])


def png(fig, description):
    plt = pyplot()
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI,
                metadata={"Software": SOFTWARE, "Description": f"{description}, generated by {SOFTWARE}"})
    plt.close(fig)
    return buffer.getvalue()


def spectrum_plot(loop, bits, result, source):
    frequency, level = spectrum_dbfs(bits, loop)
    fig, (axis,) = figure("Output spectrum of the loop model at tt, -6 dBFS tone")
    axis.semilogx(frequency, level, linewidth=0.5, color="tab:blue",
                  label=f"SNDR {result.sndr_db:.1f} dB in {BAND / 1e3:g} kHz")
    axis.axvspan(frequency[0], BAND, color="tab:green", alpha=0.12, label=f"signal band, {BAND / 1e3:g} kHz")
    axis.axvline(BAND, color="tab:green", linewidth=0.8)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-160, 10)
    axis.set_xlabel("Frequency, Hz")
    axis.set_ylabel("dBFS (full-scale sine at 0)")
    axis.set_title(f"{CLOCKS} clocks, seed {SEED}, Blackman-Harris window, "
                   f"{result.bin_width:.2f} Hz bins", fontsize=7)
    axis.legend(loc="lower right")
    return png(fig, f"Loop model spectrum at -6 dBFS from {source}")


def level_plot(levels_db, sndr_db, marked_db, marked_sndr, source):
    fig, (axis,) = figure("SNDR against input level, loop model at tt")
    axis.plot(levels_db, sndr_db, marker=".", linewidth=1, color="tab:blue", label="loop model")
    axis.axhline(sweep.SNDR_LIMIT, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"SNDR row, at least {sweep.SNDR_LIMIT:g} dB")
    axis.plot([marked_db], [marked_sndr], marker="o", markersize=6, color="tab:red", linestyle="none",
              label=f"{marked_db:.0f} dBFS, {marked_sndr:.1f} dB")
    axis.set_xlim(min(levels_db) - 2, 2)
    axis.set_ylim(min(0, np.floor(min(sndr_db) / 10) * 10), max(100, max(sndr_db) + 5))
    axis.set_xlabel("Input level, dBFS")
    axis.set_ylabel(f"SNDR in {BAND / 1e3:g} kHz, dB")
    axis.set_title(f"{CLOCKS} clocks a level, seed {SEED}", fontsize=7)
    axis.legend(loc="upper left")
    return png(fig, f"Loop model SNDR against level from {source}")


def width_plot(errors, netlists, source, schematic=None):
    values = np.concatenate([error for supplies in errors.values() for _, error in supplies.values()])
    if schematic:
        values = np.concatenate([values] + [error for supplies in schematic.values() for _, error in supplies.values()])
    signed = bool(np.any(values < 0))
    kinds = ", ".join(sorted(NETLISTS.get(netlist, netlist) for netlist in netlists))
    if schematic:
        # the macro's configuration simulates the monostable as extracted, whatever the column says
        kinds = "extracted, filled markers, against the schematic"
    fig, (axis,) = figure(f"Trimmed pulse-width error against temperature ({kinds})")
    for corner in CORNERS:
        for index, (vdd, (temperatures, error)) in enumerate(sorted(errors[corner].items())):
            axis.plot(temperatures, error, marker="o", markersize=3, color=COLOURS[corner],
                      linestyle=("-", "--", ":", "-.")[index % 4], label=f"{corner}, {vdd:g} V")
    # the same rows on the schematic, open markers on thin lines
    for corner in CORNERS if schematic else ():
        for index, (vdd, (temperatures, error)) in enumerate(sorted(schematic[corner].items())):
            axis.plot(temperatures, error, marker="o", markersize=4, markerfacecolor="none", linewidth=0.5,
                      color=COLOURS[corner], linestyle=("-", "--", ":", "-.")[index % 4],
                      label="schematic, open markers" if corner == CORNERS[0] and index == 0 else None)
    for limit in (WIDTH_LIMIT, -WIDTH_LIMIT) if signed else (WIDTH_LIMIT,):
        axis.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    # room above the limit for the legend
    top = max(WIDTH_LIMIT * 1.6, values.max() * 1.1)
    axis.set_ylim(min(-WIDTH_LIMIT * 1.3, values.min() * 1.1) if signed else 0, top)
    axis.text(axis.get_xlim()[1], WIDTH_LIMIT, f"limit {WIDTH_LIMIT:g} % ", color="tab:red", ha="right",
              va="bottom", fontsize=7)
    axis.set_xlabel("Temperature, C")
    axis.set_ylabel("Width error from T/4, %" if signed else "Width error from T/4, magnitude, %")
    axis.set_title("pulse bench, trimmed at 27 C and 1.2 V", fontsize=7)
    axis.legend(loc="upper left", ncol=3)
    return png(fig, f"Pulse-width error against temperature from {source}")


def ota_plot(curves, source):
    fig, (gain, phase) = figure("Integrator OTAs, loop gain in their feedback", panels=2)
    for (ota, corner), (frequency, (decibels, degrees)) in curves.items():
        style = {"color": COLOURS[corner], "linewidth": 0.9, "linestyle": "-" if ota == OTAS[0] else "--"}
        gain.semilogx(frequency, decibels, label=f"{ota} {corner}", **style)
        phase.semilogx(frequency, degrees, **style)
    gain.axhline(0, color="black", linewidth=0.6)
    gain.set_ylabel("Loop gain, dB")
    phase.set_ylabel("Phase, deg")
    phase.set_xlabel("Frequency, Hz")
    phase.set_xlim(min(frequency[0] for frequency, _ in curves.values()),
                   max(frequency[-1] for frequency, _ in curves.values()))
    gain.legend(loc="lower center", ncol=3)
    return png(fig, f"OTA loop gain and phase from {source}")


def draw(spec, schematic_spec=None):
    """Every plot as PNG bytes by file name, after every input has been read and checked."""
    spec = Path(spec)
    if not spec.is_dir():
        raise DataError(f"the spec folder {spec} is missing")
    schematic = None
    if schematic_spec:
        if not Path(schematic_spec).is_dir():
            raise DataError(f"the spec folder {schematic_spec} is missing")
        schematic = width_errors(read_values(Path(schematic_spec) / "values.csv"))

    # sign-off values
    rows = read_values(spec / "values.csv")
    errors = width_errors(rows)
    netlists = {netlist for row, _, _, _, netlist in rows if row == "width"}
    bench_sndr = value_at(rows, "sndr", "tt")

    # OTA loop gain
    curves = {}
    for ota in OTAS:
        for corner in CORNERS:
            curves[ota, corner] = read_wrdata(spec / ota / corner / f"{ota}_loop.txt", 2)

    # loop model at tt
    parameters = spec / "model" / "tt" / "model_parameters.json"
    if not parameters.is_file():
        raise DataError(f"{parameters} is missing")
    try:
        loop = Loop.from_json(parameters)
    except ValueError as error:
        reason = str(error)
        raise DataError(reason if reason.startswith(str(parameters)) else f"{parameters}: {reason}") from None
    bits, result = tone_run(loop, LEVEL_FS)
    if abs(result.sndr_db - bench_sndr) > SNDR_AGREEMENT_DB:
        raise DataError(f"the model gives {result.sndr_db:.2f} dB at -6 dBFS, and the model bench's sndr row "
                        f"at tt {bench_sndr:.2f} dB, so the plots and the bench disagree")
    marked_db = 20 * math.log10(LEVEL_FS)
    levels = sorted(LEVELS_DB + (marked_db,))
    sndr_db = [result.sndr_db if level == marked_db else tone_run(loop, 10 ** (level / 20))[1].sndr_db
               for level in levels]

    return {"spectrum.png": spectrum_plot(loop, bits, result, parameters),
            "sndr_level.png": level_plot(levels, sndr_db, marked_db, result.sndr_db, parameters),
            "width_temperature.png": width_plot(errors, netlists, spec / "values.csv", schematic),
            "ota_loop.png": ota_plot(curves, spec)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots",
                                     description="Draw the datasheet's plots from a sign-off run's spec folder.")
    parser.add_argument("spec", nargs="?", default=SPEC, help=f"spec folder of a sign-off run (default {SPEC})")
    parser.add_argument("--output", default=str(DOC), help="folder for the PNG files (default doc/)")
    parser.add_argument("--schematic", help="spec folder of a schematic run of pulse, drawn beside the widths")
    arguments = parser.parse_args(argv)

    start = time.process_time()
    try:
        pictures = draw(arguments.spec, arguments.schematic)
    except DataError as error:
        raise SystemExit(f"plots: {error}") from None

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, data in pictures.items():
        (output / name).write_bytes(data)
        print(f"plots: wrote {output / name} ({len(data) // 1024} kB)")
    print(f"plots: {len(pictures)} plots from {arguments.spec} in {time.process_time() - start:.0f} CPU-seconds")


if __name__ == "__main__":
    main()
