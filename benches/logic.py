"""logic: the sequencer against its reference model, and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [ROOT / "rtl" / "sequencer.sv", CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]

# bench, its figure, and the count that shows it ran
BENCHES = [("sequencer_tb", "failures", "checks"), ("sequencer_reset_tb", "unknown_outputs", "samples")]

# Icarus 12 leaves the delayed inputs of the kit's clock gate undriven, so gclk is unknown there
ICARUS = 13

# Both benches stop themselves at a cycle limit and take well under a second, so this only catches a
# hung simulator.
TIMEOUT = 120


class BenchError(Exception):
    pass


def read_count(text, name):
    """The value of the one line 'name = N' in text, N a whole number."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N' in the output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines of '{name}' in the output")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def read_figure(text, figure, evidence):
    """The figure of one bench's output, which must also show a nonzero count of checks or samples."""
    if not text.strip():
        raise BenchError("empty output")
    if read_count(text, evidence) == 0:
        raise BenchError(f"{evidence} = 0, so the bench checked nothing")
    return read_count(text, figure)


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s (log {log})") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        # the kit's models give one 'sorry' line per edge-sensitive path, so those are left out here
        tail = [line for line in (done.stdout + done.stderr).splitlines() if "sorry:" not in line][-10:]
        raise BenchError(f"{command[0]} exited with {done.returncode} (log {log}):\n" + "\n".join(tail))
    return done.stdout


def check_tool(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")
    try:
        done = subprocess.run([tool, "-V"], capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{tool} -V ran past {TIMEOUT} s") from None
    found = re.search(r"version (\d+)\.", done.stdout + done.stderr)
    if not found:
        raise BenchError(f"{tool} -V gave no version")
    if int(found.group(1)) < ICARUS:
        raise BenchError(f"{tool} is Icarus {found.group(1)}, and the kit's models need {ICARUS} or later")


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-s", bench, "-o", str(image), str(ROOT / "benches" / f"{bench}.sv"),
         *map(str, SOURCES)], folder, folder / f"{bench}.compile.log")
    return run(["vvp", "-n", str(image)], folder, folder / f"{bench}.log")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchError("the bench needs SIGNOFF_DIR from the sign-off command") from None
    for tool in ("iverilog", "vvp"):
        check_tool(tool)
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for bench, figure, evidence in BENCHES:
        try:
            figures[figure] = read_figure(simulate(bench, folder), figure, evidence)
        except BenchError as error:
            raise BenchError(f"{bench}: {error}") from None

    # nothing is printed until both benches have given their figure
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
