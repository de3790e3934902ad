"""The datasheet's results table, from the sign-off runs' spec folders."""

import argparse
import dataclasses
import itertools
import math
import re
import shlex
from pathlib import Path

from model.plots import DataError, read_values

CORNERS = ("tt", "slow", "fast")
OUT = "doc/results.rst"
HEADINGS = ("Parameter", "Condition", "Limit", "Min", "tt", "Max", "Unit", "Level", "Bench")
WIDTHS = "24 18 11 8 8 8 6 11 8"

# how a line's min, tt and max are taken
OVER_CORNERS = "corners"
OVER_SAMPLES = "samples"
STATISTIC = "statistic"
TYPICAL = "tt"

# a printed figure, "name = number", from ngspice's print and meas or from a command's own print
PRINTED = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
STATISTIC_PLACE = re.compile(r"(\w+), (\w+) of (\d+) samples")


@dataclasses.dataclass(frozen=True)
class Line:
    """One line of the table and where its figures come from, a row of values.csv or a printed figure."""

    parameter: str
    condition: str
    limit: str
    unit: str
    level: str
    bench: str
    row: str = ""
    figure: str = ""
    take: str = OVER_CORNERS
    digits: int = 2
    schematic: bool = False
    samples: int = 0
    worst: str = ""

    @property
    def name(self):
        name = f"row {self.row}" if self.row else f"figure {self.bench}.{self.figure}"
        return f"{name} of the schematic run" if self.schematic else name


def sharing(*lines, **common):
    return [dataclasses.replace(line, **common) for line in lines]


# The table, top to bottom. A limit of "reported" marks a figure that no row judges.
LINES = [
    # loop
    Line("SNDR, -6 dBFS tone, 2 kHz band", "tt, slow, fast", "at least 74", "dB", "model", "model",
         row="sndr"),
    Line("SNDR, -6 dBFS tone, 2 kHz band", "5 mismatch samples, tt", "at least 74", "dB", "model", "model",
         row="sndr_mismatch", take=OVER_SAMPLES, samples=5),
    Line("Sinc2 mean error, +0.4 FS DC, trimmed", "tt, slow, fast", "at most 2", "% FS", "transistors",
         "loop_dc", row="dc_mean"),
    Line("Sinc2 mean error, +0.4 FS DC, trimmed", "3 mismatch samples, tt", "at most 2", "% FS", "transistors",
         "loop_dc", row="dc_mean_mismatch", take=OVER_SAMPLES, samples=3),
    Line("Model against transistors, sinc2 mean", "tt, slow, fast", "at most 0.5", "% FS",
         "model and transistors", "loop_dc", row="model_agreement"),

    # bias lines and x1 while the loop runs, peak to peak
    Line("nbias ripple at the OTAs' gates", "loop running", "at most 2", "mV", "transistors", "loop_dc",
         row="nbias_ripple", digits=3),
    Line("nbias ripple at the OTAs' gates", "3 mismatch samples, tt", "at most 2", "mV", "transistors", "loop_dc",
         row="nbias_ripple_mismatch", take=OVER_SAMPLES, samples=3, digits=3),
    Line("pbias ripple at the OTAs' gates", "loop running", "at most 2", "mV", "transistors", "loop_dc",
         row="pbias_ripple", digits=3),
    Line("pbias ripple at the OTAs' gates", "3 mismatch samples, tt", "at most 2", "mV", "transistors", "loop_dc",
         row="pbias_ripple_mismatch", take=OVER_SAMPLES, samples=3, digits=3),
    Line("x1 common-mode ripple", "loop running", "reported", "mV", "transistors", "loop_dc",
         figure="x1_cm_ripple_mv", digits=3),

    # pulse width, extracted beside the schematic
    Line("Pulse-width error, trimmed", "1.08 to 1.32 V, -20 to 85 C", "at most 3", "%", "extracted", "pulse",
         row="width", worst="max"),
    Line("Pulse-width error, trimmed", "1.08 to 1.32 V, -20 to 85 C", "at most 3", "%", "schematic", "pulse",
         row="width", worst="max", schematic=True),
    Line("Pulse-width error, trimmed", "5 mismatch samples, tt, supply and temperature ends", "at most 3", "%",
         "extracted", "pulse", row="width_mismatch", take=OVER_SAMPLES, samples=5),
    Line("Pulse-width error, untrimmed (code 8)", "27 C, 1.2 V", "reported", "%", "extracted", "pulse",
         row="width_untrimmed", digits=1),
    Line("Pulse-width error, untrimmed (code 8)", "27 C, 1.2 V", "reported", "%", "schematic", "pulse",
         row="width_untrimmed", digits=1, schematic=True),
    Line("Width at window_out against the DAC window", "trimmed", "at most 0.3", "%", "extracted", "pulse",
         row="window_out_skew", digits=3),
    Line("Width at window_out against the DAC window", "trimmed", "at most 0.3", "%", "schematic", "pulse",
         row="window_out_skew", digits=3, schematic=True),

    # jitter
    Line("Pulse-width jitter, rms (estimate)", "corner supply and temperature", "at most 100", "ps", "extracted",
         "jitter", row="jitter", digits=1),
    Line("Pulse-width jitter, rms (estimate)", "corner supply and temperature", "at most 100", "ps", "schematic",
         "jitter", row="jitter", digits=1, schematic=True),
    Line("Pulse-width jitter, rms (estimate)", "85 C, 1.08 V", "at most 100", "ps", "extracted", "jitter",
         row="jitter_hot_low_supply", digits=1),
    Line("Pulse-width jitter, rms (estimate)", "85 C, 1.08 V", "at most 100", "ps", "schematic", "jitter",
         row="jitter_hot_low_supply", digits=1, schematic=True),
    Line("Width sensitivity to a supply step", "100 ns before the crossing", "reported", "ns/mV", "extracted",
         "jitter", figure="supply_step_ns_per_mv", digits=4),

    # integrator OTAs
    *sharing(Line("OTA1 DC gain", "in its integrator", "at least 60", "dB", "", "", row="ota1_gain"),
          Line("OTA1 phase margin", "in its integrator", "at least 55", "deg", "", "", row="ota1_pm"),
          Line("OTA1 common-mode phase margin", "", "at least 55", "deg", "", "", row="ota1_cm_pm"),
          Line("OTA1 loop gain above 3 x crossover", "to 1 GHz", "at most 0", "dB", "", "", row="ota1_late_gain"),
          level="schematic", bench="ota1", digits=1),
    *sharing(Line("OTA2 DC gain", "in its integrator", "at least 60", "dB", "", "", row="ota2_gain"),
          Line("OTA2 phase margin", "in its integrator", "at least 55", "deg", "", "", row="ota2_pm"),
          Line("OTA2 common-mode phase margin", "", "at least 55", "deg", "", "", row="ota2_cm_pm"),
          Line("OTA2 loop gain above 3 x crossover", "to 1 GHz", "at most 0", "dB", "", "", row="ota2_late_gain"),
          level="schematic", bench="ota2", digits=1),
    Line("First integrator noise at the input", "7.8 Hz to 2 kHz", "at most 25", "uV", "schematic", "int1_noise",
         row="int1_noise", digits=1),
    Line("OTA1 input offset, 3 sigma", "30 samples, tt", "at most 1.7", "mV", "schematic", "ota1_offset",
         row="ota1_offset", take=STATISTIC, samples=30),

    # start-up and power
    Line("Bias start-up to 90 %", "bias_ok included", "at most 8", "us", "schematic", "bias_start",
         row="bias_start"),
    Line("Wake-up to a running loop", "from pd falling", "at most 20", "us", "transistors", "wakeup",
         row="wakeup"),
    Line("Active power", "tt, 27 C", "at most 150", "uW", "transistors", "power",
         row="active_power", take=TYPICAL, digits=1),
    Line("Active power", "tt, slow, fast", "at most 150", "uW", "transistors", "power",
         row="active_power_corners", digits=1),
    Line("Power-down current", "tt, 27 C, references and vcm included", "at most 200", "nA", "transistors",
         "power", row="powerdown_current", take=TYPICAL, digits=0),

    # loads on the chip's references while the loop runs
    *sharing(Line("Current from vrefp, average", "", "", "", "", "", figure="vrefp_source_ua"),
          Line("Current from vrefp, during the window", "", "", "", "", "", figure="vrefp_window_ua"),
          Line("Current into vrefn, average", "", "", "", "", "", figure="vrefn_sink_ua"),
          Line("Current into vrefn, during the window", "", "", "", "", "", figure="vrefn_window_ua"),
          Line("Current from vcm, average", "", "", "", "", "", figure="vcm_source_ua"),
          Line("Current from vcm, during the window", "", "", "", "", "", figure="vcm_window_ua"),
          condition="loop running", limit="reported", unit="uA", level="transistors", bench="power"),

    # drawn blocks on their own
    Line("DAC vcm switch on-resistance", "between pulses", "at most 3000", "Ohm", "extracted", "dac",
         row="vcm_switch", digits=0),
    Line("Trim array, worst code step against the mean", "", "at most 10", "%", "extracted", "trim_array",
         row="trim_step"),
    Line("Monostable width error at code 8", "27 C, 1.2 V", "-18.9 to 21.6", "%", "extracted", "monostable",
         row="untrimmed_width", digits=1),

    # sequencer
    Line("Sequencer bench, mismatches against its reference model", "every sequence, Icarus 13", "0", "", "RTL",
         "logic", row="logic_bench", take=TYPICAL, digits=0),
    Line("Sequencer reset test, unknown outputs", "pd and bias_ok resets", "0", "", "RTL", "logic",
         row="logic_reset", take=TYPICAL, digits=0),
    Line("Sequencer setup slack after routing", "slow and fast Liberty, 5 % derate", "at least 0", "ns",
         "OpenROAD flow", "flow", row="flow_setup", take=TYPICAL),
    Line("Sequencer hold slack after routing", "slow and fast Liberty, 5 % derate", "at least 0", "ns",
         "OpenROAD flow", "flow", row="flow_hold", take=TYPICAL, digits=3),
    Line("Sequencer routing violations", "", "0", "", "OpenROAD flow", "flow",
         row="flow_route", take=TYPICAL, digits=0),
]


@dataclasses.dataclass(frozen=True)
class Place:
    """A 'where' of values.csv: a corner, any settings changed there, and a mismatch sample."""

    corner: str
    settings: tuple = ()
    sample: int = None


def place(where):
    """The Place of 'tt', 'tt temp=85 vdd=1.08' or 'tt temp=-20 vdd=1.08 sample 2'."""
    words = where.split()
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise DataError(f"'{where}' names the sample {words[-1]!r}, not a number")
        sample = int(words[-1])
        words = words[:-2]
    if not words or "=" in words[0] or not re.fullmatch(r"\w+", words[0]):
        raise DataError(f"'{where}' does not begin with a corner")
    settings = []
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not (equals and name and value) or name in dict(settings):
            raise DataError(f"'{where}' has {word!r}, which is not one setting as name=value")
        settings.append((name, value))
    return Place(words[0], tuple(settings), sample)


def _grid(line, corner, points, sample=None):
    """Check that the settings at a corner, or in one of its samples, fill exactly the product of their values."""
    names = sorted({name for settings in points for name, _ in settings})
    values = [sorted({dict(settings)[name] for settings in points if name in dict(settings)}) for name in names]
    have = {tuple(sorted(settings)) for settings in points}
    grid = {tuple(zip(names, combination)) for combination in itertools.product(*values)}
    if missing := sorted(grid - have):
        raise DataError(f"{line.name} has no value at '{_where(corner, missing[0], sample)}'")
    if partial := sorted(have - grid):
        raise DataError(f"{line.name} has a value at '{_where(corner, partial[0], sample)}', which lacks a setting "
                        "that the others have")


def _where(corner, settings, sample=None):
    return " ".join([corner, *(f"{name}={value}" for name, value in settings),
                     *([f"sample {sample}"] if sample is not None else [])])


def _places(line, points):
    """[(Place, value)], with every place given once."""
    placed = []
    seen = set()
    for where, value in points:
        if where in seen:
            raise DataError(f"{line.name} has two values at '{where}'")
        seen.add(where)
        placed.append((place(where), value))
    return placed


def over_corners(line, points):
    """Least over every point, tt's worst, greatest over every point; each corner with the same settings."""
    placed = _places(line, points)
    for where, _ in placed:
        if where.sample is not None:
            raise DataError(f"{line.name} has a mismatch sample at '{where.corner} sample {where.sample}', "
                            "where the table wants corners only")
        if where.corner not in CORNERS:
            raise DataError(f"{line.name} has a value at corner {where.corner}, which is none of {', '.join(CORNERS)}")
    by_corner = {corner: [(where.settings, value) for where, value in placed if where.corner == corner]
                 for corner in CORNERS}
    for corner, found in by_corner.items():
        if not found:
            raise DataError(f"{line.name} has no value at corner {corner}")
        _grid(line, corner, [settings for settings, _ in found])
    settings_at = {corner: sorted(sorted(settings) for settings, _ in found) for corner, found in by_corner.items()}
    for corner in CORNERS[1:]:
        if settings_at[corner] != settings_at[CORNERS[0]]:
            raise DataError(f"{line.name} is not at the same supply and temperature points at {corner} as at "
                            f"{CORNERS[0]}")

    typical = [value for _, value in by_corner["tt"]]
    if len(typical) > 1 and line.worst not in ("min", "max"):
        raise DataError(f"{line.name} has {len(typical)} values at tt, and the table line says no worst (min or max)")
    worst = min(typical) if line.worst == "min" else max(typical)
    values = [value for _, value in placed]
    return min(values), worst, max(values)


def over_samples(line, points):
    """Least and greatest over the mismatch samples at tt, each sample at the same settings."""
    placed = _places(line, points)
    for where, _ in placed:
        if where.sample is None:
            raise DataError(f"{line.name} has a value at '{where.corner}' that is not a mismatch sample")
        if where.corner != "tt":
            raise DataError(f"{line.name} has a sample at corner {where.corner}, and the table gives samples at tt")
    samples = sorted({where.sample for where, _ in placed})
    if len(samples) != line.samples:
        raise DataError(f"{line.name} has {len(samples)} mismatch samples, not {line.samples}")
    first = None
    for sample in samples:
        settings = [where.settings for where, _ in placed if where.sample == sample]
        _grid(line, "tt", settings, sample)
        if first is None:
            first = sorted(map(sorted, settings))
        elif sorted(map(sorted, settings)) != first:
            raise DataError(f"{line.name} is not at the same supply and temperature points in sample {sample} "
                            f"as in sample {samples[0]}")
    values = [value for _, value in placed]
    return min(values), None, max(values)


def statistic(line, points):
    """The bounds of a 'tt, 3sigma of N samples' row as least and greatest."""
    places = {where for where, _ in points}
    if len(places) != 1:
        raise DataError(f"{line.name} is given at {len(places)} places, not one statistic")
    where = places.pop()
    match = STATISTIC_PLACE.fullmatch(where)
    if not match or match[1] != "tt" or match[2] != "3sigma":
        raise DataError(f"{line.name} is at '{where}', not 'tt, 3sigma of N samples'")
    if int(match[3]) != line.samples:
        raise DataError(f"{line.name} is the statistic of {match[3]} samples, not {line.samples}")
    if len(points) != 2:
        raise DataError(f"{line.name} has {len(points)} values, not the two bounds of mean +/- 3 sigma")
    values = [value for _, value in points]
    return min(values), None, max(values)


def typical(line, points):
    if len(points) != 1 or points[0][0] != "tt":
        shown = ", ".join(f"'{where}'" for where, _ in points) or "none"
        raise DataError(f"{line.name} must have one value, at tt, and has {len(points)}: {shown}")
    return None, points[0][1], None


TAKES = {OVER_CORNERS: over_corners, OVER_SAMPLES: over_samples, STATISTIC: statistic, TYPICAL: typical}


def printed(path, name):
    """The value of a 'name = number' line in a bench's log; ngspice's meas may add from= and to= after it."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = PRINTED.fullmatch(text)
        if not match or match[1].lower() != name.lower():
            continue
        rest = match[3].strip()
        if not NUMBER.fullmatch(match[2]) or rest and not re.fullmatch(r"(\w+\s*=\s*\S+\s*)+", rest):
            raise DataError(f"{path} line {number}: {name} is printed as {text.strip()!r}, not as a number")
        value = float(match[2])
        if not math.isfinite(value):
            raise DataError(f"{path} line {number}: {name} is {value}")
        found.append(value)
    if not found:
        raise DataError(f"{path} prints no '{name} = number' line")
    if len(set(found)) > 1:
        raise DataError(f"{path} prints {name} {len(found)} times with different values")
    return found[0]


def bench_log(folder):
    """A command bench's command.log, or else a deck's run.log."""
    for log in ("command.log", "run.log"):
        if (folder / log).is_file():
            return folder / log
    raise DataError(f"{folder} has neither command.log nor run.log")


class Runs:
    """The values and bench folders of the sign-off runs' spec folders and of the schematic run's."""

    def __init__(self, folders, schematic):
        self.folders = [Path(folder) for folder in folders]
        self.schematic = Path(schematic)
        for folder in [*self.folders, self.schematic]:
            if not folder.is_dir():
                raise DataError(f"the spec folder {folder} is missing")
        if len(set(map(Path.resolve, self.folders))) != len(self.folders) or self.schematic.resolve() in map(
                Path.resolve, self.folders):
            raise DataError("a spec folder is given twice")
        self.values = {folder: read_values(folder / "values.csv") for folder in [*self.folders, self.schematic]}
        for name, _, _, _, netlist in self.values[self.schematic]:
            if netlist != "schematic":
                raise DataError(f"{self.schematic / 'values.csv'} has row {name} on the {netlist} netlist, "
                                "so it is not a schematic run")

    def points(self, line):
        """[(where, value)] of a line, from its row or from its bench's logs at each corner."""
        if line.figure:
            return self._printed(line)
        folders = [self.schematic] if line.schematic else self.folders
        holding = [folder for folder in folders if any(row[0] == line.row for row in self.values[folder])]
        if not holding:
            raise DataError(f"{line.name} is in none of " + ", ".join(str(folder / "values.csv") for folder in folders))
        if len(holding) > 1:
            raise DataError(f"{line.name} is in " + " and ".join(str(folder / "values.csv") for folder in holding))
        found = [row for row in self.values[holding[0]] if row[0] == line.row]
        for _, where, _, unit, _ in found:
            if unit != line.unit:
                raise DataError(f"{line.name} at '{where}' is in {unit or 'no unit'} in {holding[0] / 'values.csv'}, "
                                f"and the table gives {line.unit or 'no unit'}")
        return [(where, value) for _, where, value, _, _ in found]

    def _printed(self, line):
        folders = [self.schematic] if line.schematic else self.folders
        holding = [folder for folder in folders if (folder / line.bench).is_dir()]
        if len(holding) != 1:
            raise DataError(f"{line.name} needs the runs of bench {line.bench} in one spec folder, and "
                            + (" and ".join(map(str, holding)) + " hold them" if holding else
                               "none of " + ", ".join(map(str, folders)) + " holds them"))
        points = []
        for corner in CORNERS:
            folder = holding[0] / line.bench / corner
            if not folder.is_dir():
                raise DataError(f"{line.name} has no run at corner {corner}: {folder} is missing")
            points.append((corner, printed(bench_log(folder), line.figure)))
        return points


def figures(line, points):
    """(min, tt, max) of a line, None where the line gives no figure."""
    return TAKES[line.take](line, points)


def number(value, digits):
    if value is None:
        return ""
    text = f"{value:.{digits}f}"
    # a small negative value rounds to -0.00, which reads as a sign that is not there
    return text.lstrip("-") if float(text) == 0 else text


def cells(line, found):
    least, middle, greatest = (number(value, line.digits) for value in found)
    return [line.parameter, line.condition, line.limit, least, middle, greatest, line.unit, line.level, line.bench]


def table(lines, runs, run, command):
    """The results table as reStructuredText, after every line has been found."""
    body = [cells(line, figures(line, runs.points(line))) for line in lines]
    text = [f".. Generated from {run} by: {command}", "",
            f"The table is made from {run}.", "",
            ".. list-table::", "   :header-rows: 1", f"   :widths: {WIDTHS}", ""]
    for row in [list(HEADINGS), *body]:
        for index, cell in enumerate(row):
            lead = "   * -" if index == 0 else "     -"
            text.append(f"{lead} {cell}" if cell else lead)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.datasheet",
                                     description="Write the datasheet's results table from sign-off spec folders.")
    parser.add_argument("spec", nargs="+", help="spec folder of each sign-off configuration")
    parser.add_argument("--schematic", required=True, help="spec folder of the schematic run (make schematic)")
    parser.add_argument("--run", required=True, help='the run, as the table names it ("the clean-clone CI run of '
                                                     'commit 1234567")')
    parser.add_argument("--out", default=OUT, help=f"the table's file (default {OUT})")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        raise SystemExit("datasheet: --run is empty, and the table must name the run that it is made from")

    command = shlex.join(["python3", "-m", "model.datasheet", *arguments.spec, "--schematic", arguments.schematic,
                          "--run", arguments.run, "--out", arguments.out])
    try:
        text = table(LINES, Runs(arguments.spec, arguments.schematic), arguments.run.strip(), command)
    except DataError as error:
        raise SystemExit(f"datasheet: {error}") from None
    Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out}, {len(LINES)} lines from {len(arguments.spec) + 1} spec folders")


if __name__ == "__main__":
    main()
