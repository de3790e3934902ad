"""The loop model's sinc2 mean at a loop_dc run's DC input, with one measured effect at a time."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.loop import Loop, run

AVERAGED_CLOCKS = 8192
RUN_KEYS = ("level_fs", "clocks", "release", "sinc2_mean", "rdac1_alone")


def read_run(path):
    """The run's level, decision count, release time, transistor sinc2 mean and Rdac1 alone, as loop_dc wrote them."""
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path} can't be read: {error}") from None
    if not isinstance(values, dict) or sorted(values) != sorted(RUN_KEYS):
        raise ValueError(f"{path} must hold exactly {', '.join(RUN_KEYS)}")
    for key in RUN_KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {key} is not a finite number: {value!r}")
    if not isinstance(values["clocks"], int) or values["clocks"] < 255:
        raise ValueError(f"{path}: clocks must be a whole number of 255 or more: {values['clocks']}")
    if not values["rdac1_alone"] > 0:
        raise ValueError(f"{path}: rdac1_alone must be positive: {values['rdac1_alone']}")
    return values


def changes(nominal, measured, alone):
    """Each effect as the keys that take their measured values, in the order of the table."""
    elements = {key: getattr(measured, key) for key in ("dac_level", "rin1", "c1", "rin2", "rdac2", "c2")}
    return [
        ("pulse width", {"pulse_width": measured.pulse_width}),
        ("pulse start (start-path delay)", {"pulse_start": measured.pulse_start}),
        ("DAC switch and reference source in Rdac1", {"rdac1": nominal.rdac1 * measured.rdac1 / alone}),
        ("resistors, caps and references at the corner", {**elements, "rdac1": alone}),
        ("OTA bandwidth and summing-node capacitance",
         {key: getattr(measured, key) for key in ("bandwidth1", "bandwidth2", "sum_cap1", "sum_cap2")}),
        ("OTA DC gain", {"gain1": measured.gain1, "gain2": measured.gain2}),
    ]


def means(model, values):
    """The sinc2 mean as loop_dc reads it, and the sinc2 output averaged over a long run from the same release."""
    level, release = values["level_fs"], values["release"]
    bits = run(model, level, values["clocks"], release=release, noise=False)
    long = run(model, level, AVERAGED_CLOCKS, release=release, noise=False)
    averaged = np.convolve(2.0 * long - 1.0, measure.sinc2_weights(256), "valid").mean()
    return measure.sinc2_mean(bits), float(averaged)


def effects(measured, values):
    """Rows of (effect, change of the run's sinc2 mean, change of the averaged mean), in units of full scale."""
    nominal = Loop.nominal().replace(period=measured.period, full_scale=measured.full_scale)
    base = means(nominal, values)
    rows = []
    for name, keys in changes(nominal, measured, values["rdac1_alone"]):
        mean, averaged = means(nominal.replace(**keys), values)
        rows.append((name, mean - base[0], averaged - base[1]))
    mean, averaged = means(measured, values)
    rows.append(("all of them", mean - base[0], averaged - base[1]))
    rows.append(("transistor loop against the model", values["sinc2_mean"] - mean, math.nan))
    return base, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.effects",
                                     description="effect by effect, the model's sinc2 mean for a loop_dc run")
    parser.add_argument("folder", type=Path, help="loop_dc's run folder, with model_parameters.json and model_run.json")
    args = parser.parse_args(argv)
    try:
        measured = Loop.from_json(args.folder / "model_parameters.json")
        values = read_run(args.folder / "model_run.json")
        base, rows = effects(measured, values)
    except (OSError, ValueError) as error:
        sys.exit(f"effects: {error}")
    print(f"Nominal model: sinc2 mean {base[0]:.5f} over {values['clocks']} decisions, "
          f"{base[1]:.5f} averaged over {AVERAGED_CLOCKS}.")
    print("| Effect | Change of the sinc2 mean, % FS | Averaged over 8192 clocks, % FS |")
    print("|---|---|---|")
    for name, change, averaged in rows:
        shown = "" if math.isnan(averaged) else f"{averaged * 100:+.3f}"
        print(f"| {name} | {change * 100:+.3f} | {shown} |")


if __name__ == "__main__":
    main()
