#!/usr/bin/env python3
"""In-band noise of the first integrator from the spectrum that int1_noise.sp writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from model import measure  # noqa: E402

# a record of 2^16 clocks at 512 kHz
LOW_HZ = 512e3 / 2 ** 16
HIGH_HZ = 2e3


def main():
    spectrum = Path(os.environ["SIGNOFF_DIR"]) / "int1_noise.txt"
    try:
        data = np.loadtxt(spectrum, ndmin=2)
    except (OSError, ValueError) as problem:
        raise SystemExit(f"int1_noise: can't read {spectrum}: {problem}")
    if data.shape[1] != 2:
        raise SystemExit(f"int1_noise: {spectrum} should hold frequency and density, two columns")
    try:
        parts = measure.band_noise(data[:, 0], data[:, 1], LOW_HZ, HIGH_HZ)
    except ValueError as problem:
        raise SystemExit(f"int1_noise: {problem}")
    for name in ("rms", "white", "flicker"):
        print(f"{name}_uv = {parts[name] * 1e6:.4g}")


if __name__ == "__main__":
    main()
